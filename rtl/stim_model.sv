// ----------------------------------------------------------------------------
// stim_model.sv  real-number model of the stimulator channel
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// i_out is the current sunk from OUT in amperes, positive in the cathodic
// phase. The parameter file is named by +model_params=FILE, or by PARAMS.
module stim_model #(
    parameter string PARAMS     = "",
    parameter real   REFRESH_NS = 1000.0
) (
    input  logic chg1,
    input  logic chg2,
    input  logic cs_run,
    input  logic rel1,
    input  logic rel2,
    input  logic reli,
    input  logic sel1,
    input  logic sel2,
    input  logic en,
    input  logic hi,
    input  logic rm_away,
    input  logic rm_out,
    input  logic rm_dump,
    input  logic sk_out,
    input  logic sk_run,
    input  logic dis_off,
    output real  i_out,
    output real  i_1,
    output real  v_c1,
    output real  v_c2,
    output logic unknown
);

    // ------------------------------------------------------------------------
    // Parameter tables
    // ------------------------------------------------------------------------
    localparam int TABLES   = 12;
    localparam int MAX_ROWS = 128;

    localparam int CHARGE1   = 0;   // charging current into C1 against its voltage
    localparam int CHARGE2   = 1;
    localparam int LEAK1     = 2;   // leakage out of held C1 against its voltage
    localparam int LEAK2     = 3;
    localparam int PEDESTAL1 = 4;   // step at the end of LOAD1 against the held voltage
    localparam int PEDESTAL2 = 5;
    localparam int VTOI      = 6;   // I1 against the held voltage, through the select switch
    localparam int RATIO_LO  = 7;   // range mirror into the sink diode against I1
    localparam int RATIO_HI  = 8;
    localparam int OUT_LO    = 9;   // range mirror onto OUT against I1
    localparam int OUT_HI    = 10;
    localparam int SINK      = 11;  // sink output over its diode current against that current

    string table_name [TABLES] = '{"charge1", "charge2", "leak1", "leak2", "pedestal1", "pedestal2",
                                  "vtoi", "ratio_lo", "ratio_hi", "out_lo", "out_hi", "sink"};

    real x_of [TABLES][MAX_ROWS];
    real y_of [TABLES][MAX_ROWS];
    int  rows [TABLES];
    real c1_farad, c2_farad;

    function automatic real lookup(input int t, input real x);
        int k;
        if (x <= x_of[t][0]) return y_of[t][0];
        for (k = 1; k < rows[t]; k++)
            if (x <= x_of[t][k])
                return y_of[t][k-1] + (y_of[t][k] - y_of[t][k-1]) *
                       (x - x_of[t][k-1]) / (x_of[t][k] - x_of[t][k-1]);
        return y_of[t][rows[t]-1];
    endfunction

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    // Every table and both capacitors must be present, with rising x, so a
    // short or garbled file stops the run instead of leaving a zero.
    string file_name;

    function automatic int table_index(input string name);
        for (int t = 0; t < TABLES; t++)
            if (table_name[t] == name) return t;
        return -1;
    endfunction

    task automatic read_params();
        int    fd, count, t, n;
        string word, name;
        real   value, x, y;

        if (!$value$plusargs("model_params=%s", file_name)) file_name = PARAMS;
        if (file_name == "") $fatal(1, "stim_model: no parameter file given (+model_params=FILE)");
        fd = $fopen(file_name, "r");
        if (fd == 0) $fatal(1, "stim_model: cannot open parameter file %s", file_name);

        for (t = 0; t < TABLES; t++) rows[t] = 0;
        c1_farad = 0.0;
        c2_farad = 0.0;

        while (!$feof(fd)) begin
            count = $fscanf(fd, " %s", word);
            if (count != 1) break;
            if (word.substr(0, 0) == "#") begin
                void'($fgets(word, fd));
            end else if (word == "c1") begin
                if ($fscanf(fd, " %f", c1_farad) != 1) $fatal(1, "stim_model: %s: bad value of c1", file_name);
            end else if (word == "c2") begin
                if ($fscanf(fd, " %f", c2_farad) != 1) $fatal(1, "stim_model: %s: bad value of c2", file_name);
            end else if (word == "table") begin
                if ($fscanf(fd, " %s %d", name, n) != 2) $fatal(1, "stim_model: %s: bad table header", file_name);
                t = table_index(name);
                if (t < 0) $fatal(1, "stim_model: %s: unknown table %s", file_name, name);
                if (n < 2 || n > MAX_ROWS) $fatal(1, "stim_model: %s: table %s has %0d rows", file_name, name, n);
                for (int k = 0; k < n; k++) begin
                    if ($fscanf(fd, " %f %f", x, y) != 2)
                        $fatal(1, "stim_model: %s: table %s row %0d is not two numbers", file_name, name, k);
                    if (k > 0 && x <= x_of[t][k-1])
                        $fatal(1, "stim_model: %s: table %s is not rising at row %0d", file_name, name, k);
                    x_of[t][k] = x;
                    y_of[t][k] = y;
                end
                rows[t] = n;
            end else begin
                $fatal(1, "stim_model: %s: unexpected word %s", file_name, word);
            end
        end
        $fclose(fd);

        if (!(c1_farad > 1e-12 && c1_farad < 1e-9)) $fatal(1, "stim_model: %s: c1 missing or out of range", file_name);
        if (!(c2_farad > 1e-12 && c2_farad < 1e-9)) $fatal(1, "stim_model: %s: c2 missing or out of range", file_name);
        for (t = 0; t < TABLES; t++)
            if (rows[t] == 0) $fatal(1, "stim_model: %s: table %s missing", file_name, table_name[t]);
    endtask

    // ------------------------------------------------------------------------
    // Hold capacitors
    // ------------------------------------------------------------------------
    // dV/dt = I(V)/C is stepped in 10 ns steps while a charge switch is on,
    // and droop is stepped the same way while a capacitor holds.
    localparam real STEP_NS = 10.0;

    real v1, v2;
    real last_update;
    real charge_start1, charge_start2;

    function automatic real charged(input real v, input real ns, input int t, input real c);
        real left, dt;
        left = ns;
        while (left > 0.0) begin
            dt = (left < STEP_NS) ? left : STEP_NS;
            v = v + lookup(t, v) * dt * 1e-9 / c;
            left = left - dt;
        end
        return v;
    endfunction

    function automatic real drooped(input real v, input real ns, input int t, input real c);
        real left, dt;
        left = ns;
        while (left > 0.0) begin
            dt = (left < 1000.0 * STEP_NS) ? left : 1000.0 * STEP_NS;
            v = v - lookup(t, v) * dt * 1e-9 / c;
            left = left - dt;
        end
        return v;
    endfunction

    // A load ends with the pedestal of its charge switch
    function automatic real loaded(input real v, input real ns, input int charge, input int pedestal,
                                   input real c);
        v = charged(v, ns, charge, c);
        return v + lookup(pedestal, v);
    endfunction

    // Held capacitors droop up to now; a capacitor in reset sits at 0 V.
    task automatic advance();
        real now, ns;
        now = $realtime;
        ns  = now - last_update;
        if (ns > 0.0) begin
            if (!chg1) v1 = drooped(v1, ns, LEAK1, c1_farad);
            if (!chg2) v2 = drooped(v2, ns, LEAK2, c2_farad);
        end
        if (!rel1) v1 = 0.0;
        if (!rel2) v2 = 0.0;
        last_update = now;
    endtask

    // ------------------------------------------------------------------------
    // Output current
    // ------------------------------------------------------------------------
    // I1 is the V-to-I transfer of the selected capacitor; I2 = I1 times the
    // range ratio; the sink copies I2 onto OUT, the anodic path sources I1 times
    // the range ratio onto OUT.
    real i1, i2;

    task automatic settle_outputs();
        real v_selected;
        v_selected = sel1 ? v1 : (sel2 ? v2 : 0.0);
        i1 = (en && (sel1 || sel2)) ? lookup(VTOI, v_selected) : 0.0;
        if (i1 < 0.0) i1 = 0.0;
        i2 = i1 * lookup(hi ? RATIO_HI : RATIO_LO, i1);

        if (en && sk_out && sk_run && !rm_away)
            i_out = i2 * lookup(SINK, i2);
        else if (en && rm_out && rm_away && !rm_dump)
            i_out = -i1 * lookup(hi ? OUT_HI : OUT_LO, i1);
        else
            i_out = 0.0;

        i_1  = i1;
        v_c1 = v1;
        v_c2 = v2;
    endtask

    // ------------------------------------------------------------------------
    // Events
    // ------------------------------------------------------------------------
    initial begin
        read_params();
        v1 = 0.0;
        v2 = 0.0;
        last_update = $realtime;
        settle_outputs();
    end

    // The source charges a capacitor only while it is steered out of its dump.
    always @(posedge chg1) begin
        advance();
        charge_start1 = $realtime;
    end

    always @(negedge chg1) begin
        advance();
        if (rel1) v1 = loaded(v1, $realtime - charge_start1, CHARGE1, PEDESTAL1, c1_farad);
        settle_outputs();
    end

    always @(posedge chg2) begin
        advance();
        charge_start2 = $realtime;
    end

    always @(negedge chg2) begin
        advance();
        if (rel2) v2 = loaded(v2, $realtime - charge_start2, CHARGE2, PEDESTAL2, c2_farad);
        settle_outputs();
    end

    always @(rel1 or rel2 or reli or sel1 or sel2 or en or hi or rm_away or rm_out or rm_dump
             or sk_out or sk_run or dis_off or cs_run) begin
        advance();
        settle_outputs();
    end

    // Droop shows in the output between control edges
    always begin
        #(REFRESH_NS);
        advance();
        settle_outputs();
    end

    // Unknown controls
    assign unknown = $isunknown({chg1, chg2, cs_run, rel1, rel2, reli, sel1, sel2, en, hi,
                                 rm_away, rm_out, rm_dump, sk_out, sk_run, dis_off});

endmodule

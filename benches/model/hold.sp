* hold.sp  leakage and capacitance of the held capacitors
* Both capacitors hold, out of reset, with the source in its dump.
.param rel1_on = 0 rel2_on = 0

vforce1 xcore.c1 0 dc 0.4 ac 1
vforce2 xcore.c2 0 dc 0.4 ac 0

.control
dc vforce1 0 0.85 0.05
wrdata leak1.txt -i(vforce1)
dc vforce2 0 0.85 0.05
wrdata leak2.txt -i(vforce2)

* capacitance from the current at 100 kHz, one plate driven at a time
ac lin 1 100k 100k
let c1_farad = -imag(i(vforce1)) / (2 * pi * 100k)
echo "c1_farad = $&c1_farad" > cap1.txt
alter vforce1 acmag = 0
alter vforce2 acmag = 1
ac lin 1 100k 100k
let c2_farad = -imag(i(vforce2)) / (2 * pi * 100k)
echo "c2_farad = $&c2_farad" > cap2.txt
.endc
.end

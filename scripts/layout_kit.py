# ----------------------------------------------------------------------------
# layout_kit.py  kit, PCell, via, pin and image helpers for layouts
# ----------------------------------------------------------------------------
import os
import sys

import pya

LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0),
    'Metal1.pin': (8, 2), 'Via1': (19, 0), 'Metal2': (10, 0), 'Metal2.pin': (10, 2),
    'Via2': (29, 0), 'Metal3': (30, 0), 'Metal3.pin': (30, 2), 'Metal5': (67, 0),
    'TopVia1': (125, 0), 'TopMetal1': (126, 0), 'TopVia2': (133, 0), 'TopMetal2': (134, 0),
    'NWell': (31, 0), 'ThickGateOx': (44, 0),
}


def nm(value):
    """Microns to database units on the 5 nm grid."""
    return int(round(value * 200.0)) * 5


class Block:
    """One drawn cell in a fresh layout of the kit."""

    def __init__(self, name):
        self.name = name
        self.kit = os.path.join(os.environ.get('PDK_ROOT', ''), 'ihp-sg13g2')
        if not os.environ.get('PDK_ROOT') or not os.path.isdir(self.kit):
            self.stop('the IHP SG13G2 kit is not found under $PDK_ROOT (%s)' % self.kit)
        self.layout = pya.Layout()
        self.layout.technology_name = 'sg13g2'
        self.layout.dbu = 0.001
        if pya.Library.library_by_name('SG13_dev') is None:
            self.stop('the PCell library SG13_dev is not loaded; run with '
                      'KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout')
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}

    def stop(self, message):
        sys.stderr.write('layout %s: %s\n' % (self.name, message))
        sys.stderr.flush()
        os._exit(1)

    # Shapes
    def rect(self, name, x0, y0, x1, y1):
        self.top.shapes(self.layer[name]).insert(
            pya.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def square(self, name, xc, yc, size):
        self.rect(name, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)

    # PCells
    def pcell(self, name, params):
        cell = self.layout.create_cell(name, 'SG13_dev', params)
        if cell is None:
            self.stop('PCell %s is missing from SG13_dev' % name)
        return cell

    def place(self, cell, x, y):
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Point(nm(x), nm(y)))))

    def shapes_of(self, cell, name):
        region = pya.Region(cell.begin_shapes_rec(self.layer[name])).merged()
        return sorted([polygon.bbox() for polygon in region.each()], key=lambda box: box.left)

    def via_stack(self, bottom, top, columns=2, rows=2):
        return self.pcell('via_stack', {'b_layer': bottom, 't_layer': top,
                                        'vn_columns': columns, 'vn_rows': rows})

    # Pins
    def pin(self, net, layer_name, x, y, half_width=0.2):
        self.rect(layer_name + '.pin', x - 0.2, y - half_width, x + 0.2, y + half_width)
        self.top.shapes(self.layer[layer_name + '.pin']).insert(
            pya.Text(net, pya.Trans(pya.Point(nm(x), nm(y)))))

    # Output
    def write(self, gds, png, size=640):
        os.makedirs(os.path.dirname(gds) or '.', exist_ok=True)
        self.layout.write(gds)
        box = self.top.dbbox()
        print('%s: %.1f um x %.1f um, %s' % (self.name, box.width(), box.height(), gds))
        if png:
            view = pya.LayoutView()
            view.load_layout(gds, 'sg13g2')
            lyp = os.path.join(self.kit, 'libs.tech', 'klayout', 'tech', 'sg13g2.lyp')
            if os.path.isfile(lyp):
                view.load_layer_props(lyp)
            view.max_hier()
            view.zoom_fit()
            view.save_image(png, size, size)

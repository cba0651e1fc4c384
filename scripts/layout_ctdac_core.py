# ----------------------------------------------------------------------------
# layout_ctdac_core.py  common-centroid layout of the charging core
# ----------------------------------------------------------------------------
import os
import sys

import pya

GDS_OUT = globals().get('gds', 'build/gds/ctdac_core.gds')
PNG_OUT = globals().get('png', 'doc/ctdac_core.png')


sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout_kit import Block, nm  # noqa: E402

block = Block('ctdac_core')
layout, top, layer, KIT = block.layout, block.top, block.layer, block.kit
stop, rect, square = block.stop, block.rect, block.square
pcell, place, shapes_of = block.pcell, block.place, block.shapes_of


# ----------------------------------------------------------------------------
# Devices, left to right
# ----------------------------------------------------------------------------

# name, kind, w, l, left diffusion, gate, right diffusion
PMOS_ROW = [
    ('xbias_low',   'p', 1.5, 3,    'stack',  'casc',   'casc'),
    ('xbias_top',   'p', 1.5, 10,   'VDD',    'stack',  'stack'),
    ('xref_a',      'p', 1.5, 10,   'VDD',    'IREF',   'IREF'),
    ('xsource_a',   'p', 1.5, 10,   'VDD',    'IREF',   'mirror'),
    ('xbias_src',   'p', 1.5, 10,   'VDD',    'IREF',   'nbias'),
    ('xsource_b',   'p', 1.5, 10,   'VDD',    'IREF',   'mirror'),
    ('xref_b',      'p', 1.5, 10,   'VDD',    'IREF',   'IREF'),
    ('xcascode',    'p', 3,   3,    'mirror', 'casc',   'charge'),
]
NMOS_ROW = [
    ('xbias_diode', 'n', 1,   10,   'VSS',    'nbias',  'nbias'),
    ('xbias_sink',  'n', 1,   10,   'VSS',    'nbias',  'casc'),
    ('xdump',       'n', 0.3, 10,   'VSS',    'cs_run_b', 'charge'),
    ('xcharge1',    'n', 0.6, 0.45, 'charge', 'chg1',   'c1'),
    ('xcharge1_d',  'n', 0.3, 0.45, 'c1',     'chg1_b', 'c1'),
    ('xreset1',     'n', 1,   0.45, 'VSS',    'rel1_b', 'c1'),
    ('xreset1_d',   'n', 0.5, 0.45, 'c1',     'rel1',   'c1'),
    ('xselect1',    'n', 0.3, 4,    'c1',     'sel1',   'vhold'),
    ('xselect1_d',  'n', 0.3, 3.6,  'c1',     'sel1_b', 'c1'),
    ('xreset_in',   'n', 0.3, 2,    'VSS',    'reli_b', 'vhold'),
    ('xreset_in_d', 'n', 0.3, 1,    'vhold',  'reli',   'vhold'),
    ('xselect2_d',  'n', 0.3, 3.6,  'c2',     'sel2_b', 'c2'),
    ('xselect2',    'n', 0.3, 4,    'vhold',  'sel2',   'c2'),
    ('xreset2_d',   'n', 0.5, 0.45, 'c2',     'rel2',   'c2'),
    ('xreset2',     'n', 1,   0.45, 'c2',     'rel2_b', 'VSS'),
    ('xcharge2_d',  'n', 0.3, 0.45, 'c2',     'chg2_b', 'c2'),
    ('xcharge2',    'n', 0.6, 0.45, 'c2',     'chg2',   'charge'),
]

UPPER_NETS = ['VDD', 'VSS', 'IREF', 'mirror', 'charge', 'stack', 'nbias',
              'casc', 'c1', 'c2', 'vhold']
LOWER_NETS = ['IREF', 'stack', 'casc', 'nbias', 'cs_run_b', 'cs_run',
              'chg1', 'chg1_b', 'chg2', 'chg2_b', 'rel1', 'rel1_b',
              'rel2', 'rel2_b', 'sel1', 'sel1_b', 'sel2', 'sel2_b',
              'reli', 'reli_b']
PORTS_UPPER = ['VDD', 'VSS', 'IREF', 'vhold']

# ----------------------------------------------------------------------------
# Row geometry (um)
# ----------------------------------------------------------------------------

DEVICE_GAP   = 1.5      # Activ to Activ inside a group
GROUP_GAP    = 6.0      # last PMOS Activ to first NMOS Activ
PIN_Y        = 3.8      # drain vias, above the widest device
TAP_Y0       = 4.6      # tap Activ, 1 um tall for NBL.a
TAP_Y1       = 5.6
GATE_CONT_Y  = -0.7
GATE_VIA_Y   = -1.4
UPPER_Y0     = 7.5      # first upper track
LOWER_Y0     = -3.0     # first lower track
TRACK_PITCH  = 1.0
TRACK_WIDTH  = 0.4
VIA          = 0.19
PAD          = 0.29

upper_y = {net: UPPER_Y0 + index * TRACK_PITCH for index, net in enumerate(UPPER_NETS)}
lower_y = {net: LOWER_Y0 - index * TRACK_PITCH for index, net in enumerate(LOWER_NETS)}
upper_x = {net: [] for net in UPPER_NETS}
lower_x = {net: [] for net in LOWER_NETS}


def via12_column(x, y_from, y_to):
    # Via1 on a pin, Metal2 up or down to a track, Via2 onto Metal3
    square('Via1', x, y_from, VIA)
    square('Metal2', x, y_from, PAD)
    rect('Metal2', x - PAD / 2, y_from, x + PAD / 2, y_to)
    square('Metal2', x, y_to, PAD)
    square('Via2', x, y_to, VIA)


def up_pin(x, net):
    via12_column(x, PIN_Y, upper_y[net])
    upper_x[net].append(x)


def down_pin(x, net):
    via12_column(x, GATE_VIA_Y, lower_y[net])
    lower_x[net].append(x)


def draw_row(devices, x_start, rail_net):
    # sources on the rail net run up into the tap in Metal1
    x = x_start
    for name, kind, w, l, left, gate, right in devices:
        cell = pcell('pmosHV' if kind == 'p' else 'nmosHV',
                     {'w': '%gu' % w, 'l': '%gu' % l, 'ng': '1'})
        place(cell, x, 0)
        strips = [box.moved(nm(x), 0) for box in shapes_of(cell, 'Metal1')]
        poly = shapes_of(cell, 'GatPoly')[0].moved(nm(x), 0)
        for strip, net in ((strips[0], left), (strips[-1], right)):
            xc = strip.center().x / 1000.0
            if net == rail_net:
                rect('Metal1', strip.left / 1000.0, w - 0.1, strip.right / 1000.0, TAP_Y0 + 0.3)
            else:
                rect('Metal1', xc - PAD / 2, w - 0.1, xc + PAD / 2, PIN_Y + PAD / 2)
                up_pin(xc, net)

        # gate contact below the channel
        gx = poly.center().x / 1000.0
        rect('GatPoly', gx - 0.2, -1.0, gx + 0.2, poly.bottom / 1000.0 + 0.05)
        square('Cont', gx, GATE_CONT_Y, 0.16)
        rect('Metal1', gx - PAD / 2, GATE_VIA_Y - PAD / 2 - 0.05, gx + PAD / 2, GATE_CONT_Y + 0.13)
        down_pin(gx, gate)
        x += shapes_of(cell, 'Activ')[0].width() / 1000.0 + DEVICE_GAP
    return x - DEVICE_GAP


# ----------------------------------------------------------------------------
# PMOS group in one well, common centroid about xbias_src
# ----------------------------------------------------------------------------

pmos_x0 = 0.0
pmos_x1 = draw_row(PMOS_ROW, pmos_x0, 'VDD')
ntap = pcell('ntap1', {'w': '%gu' % (pmos_x1 - pmos_x0 + 1.0), 'l': '1u'})
place(ntap, pmos_x0 - 0.5, TAP_Y0)
rect('Metal1', pmos_x0 - 0.5, TAP_Y0 + 0.1, pmos_x1 + 0.5, TAP_Y1 - 0.1)
rect('NWell', pmos_x0 - 1.2, -1.2, pmos_x1 + 1.2, TAP_Y1 + 0.8)

# ----------------------------------------------------------------------------
# NMOS group with its substrate tie
# ----------------------------------------------------------------------------

nmos_x0 = pmos_x1 + GROUP_GAP
nmos_x1 = draw_row(NMOS_ROW, nmos_x0, 'VSS')
ptap = pcell('ptap1', {'w': '%gu' % (nmos_x1 - nmos_x0 + 1.0), 'l': '1u'})
place(ptap, nmos_x0 - 0.5, TAP_Y0)
rect('Metal1', nmos_x0 - 0.5, TAP_Y0 + 0.1, nmos_x1 + 0.5, TAP_Y1 - 0.1)

# One oxide marker over both groups avoids TGO notches between devices.
rect('ThickGateOx', pmos_x0 - 1.5, -1.5, nmos_x1 + 1.5, TAP_Y1 + 1.0)


def rail_taps(x_list, net):
    # Rails reach their track between devices, clear of the drain pins.
    for x in x_list:
        square('Via1', x, (TAP_Y0 + TAP_Y1) / 2, VIA)
        rect('Metal2', x - PAD / 2, (TAP_Y0 + TAP_Y1) / 2 - PAD / 2, x + PAD / 2, upper_y[net] + PAD / 2)
        square('Via2', x, upper_y[net], VIA)
        upper_x[net].append(x)


def gap_centres(devices, x_start):
    centres, x = [], x_start
    for device in devices:
        x += device[3] + 0.68 + DEVICE_GAP
        centres.append(x - DEVICE_GAP / 2)
    return centres[:-1]


rail_taps(gap_centres(PMOS_ROW, pmos_x0)[1::2], 'VDD')
rail_taps(gap_centres(NMOS_ROW, nmos_x0)[::3], 'VSS')

# ----------------------------------------------------------------------------
# Nets in both channels, joined right of the row
# ----------------------------------------------------------------------------

column_x = nmos_x1 + 3.0
for net in ['IREF', 'stack', 'casc', 'nbias']:
    square('Via2', column_x, lower_y[net], VIA)
    square('Via2', column_x, upper_y[net], VIA)
    rect('Metal2', column_x - PAD / 2, lower_y[net] - PAD / 2, column_x + PAD / 2, upper_y[net] + PAD / 2)
    lower_x[net].append(column_x)
    upper_x[net].append(column_x)
    column_x += 1.0

# ----------------------------------------------------------------------------
# Hold capacitor array
# ----------------------------------------------------------------------------

# 4 x 4 units, C1 (A) and C2 (B) in ABBA and BAAB rows, in a ring of dummies.
# Straps run in channels between rows and reach each unit by a short tab,
# because a strap crossing the other capacitor's plate couples C1 into C2.
# A VSS TopMetal1 grid fills the column gaps and the channels, so that no
# plate edge faces the other plate or strap, and only the tabs pass through
# windows in it. VSS TopMetal2 covers the row edges, where a strap would
# otherwise fringe onto the plates beside it, and splits the two straps of a
# channel.
UNIT     = 45.59
PITCH_X  = 50.4
PITCH_Y  = 59.6
ARRAY_X  = -30.0
ARRAY_Y  = 26.0
PATTERN  = ['ABBA', 'BAAB', 'BAAB', 'ABBA']
CHANNEL  = {'B': (1.98, 3.98), 'S': (5.98, 7.98), 'A': (9.98, 11.98)}   # above the row top
GRID     = (1.525, 12.485)     # grid in the channel, above the row top
LINE     = 1.7                 # grid line in a column gap
COVER    = (0.1, 2.1)          # row edge cover, inside the MIM edge
SPACE    = 1.64                # TM1.b
SPINE    = 5.0
TAB      = 6.0

unit = pcell('cmim', {'w': '%gu' % UNIT, 'l': '%gu' % UNIT})
array_x1 = ARRAY_X + 5 * PITCH_X + UNIT
array_y1 = ARRAY_Y + 5 * PITCH_Y + UNIT
spine_x = {'A': ARRAY_X - 4.6 - 2.5 - SPINE / 2, 'B': array_x1 + 4.6 + 2.5 + SPINE / 2}
spine_net = {'A': 'c1', 'B': 'c2'}
strap_y = {'A': [], 'B': []}
windows = pya.Region()


def channel(row, side):
    y0, y1 = CHANNEL[side]
    base = ARRAY_Y + row * PITCH_Y + UNIT
    return base + y0, base + y1


def window(x0, y0, x1, y1):
    windows.insert(pya.Box(nm(x0), nm(y0), nm(x1), nm(y1)))


# bottom plates, one VSS sheet
rect('Metal5', ARRAY_X - 4.6, ARRAY_Y - 4.6, array_x1 + 4.6, array_y1 + 4.6)

for column in range(6):
    for row in range(6):
        x = ARRAY_X + column * PITCH_X
        y = ARRAY_Y + row * PITCH_Y
        place(unit, x, y)
        xc = x + UNIT / 2
        if 1 <= column <= 4 and 1 <= row <= 4:
            side = PATTERN[row - 1][column - 1]
            if side == 'B':
                y0, y1 = channel(row, 'B')
                rect('TopMetal1', xc - TAB / 2, y + UNIT - 1.0, xc + TAB / 2, y1)
                window(xc - TAB / 2 - SPACE, y + UNIT, xc + TAB / 2 + SPACE, y1 + SPACE)
            else:
                y0, y1 = channel(row - 1, 'A')
                rect('TopMetal1', xc - TAB / 2, y0, xc + TAB / 2, y + 1.0)
                window(xc - TAB / 2 - SPACE, y0 - SPACE, xc + TAB / 2 + SPACE, y)
            for dx in (-1.2, 1.2):
                square('TopVia2', xc + dx, (y0 + y1) / 2, 0.9)
            strap_y[side].append((y0, y1))
            continue

        # dummy top plate tied to its own bottom plate outside the MIM
        if column == 0:
            rect('TopMetal1', x - 4.0, y + 0.115, x + 1.0, y + UNIT - 0.115)
            for step in range(30):
                square('TopVia1', x - 2.3, y + 2.0 + step * 1.4, 0.42)
        elif column == 5:
            rect('TopMetal1', x + UNIT - 1.0, y + 0.115, x + UNIT + 4.0, y + UNIT - 0.115)
            for step in range(30):
                square('TopVia1', x + UNIT + 2.3, y + 2.0 + step * 1.4, 0.42)
        else:
            y_edge = y - 2.3 if row == 0 else y + UNIT + 2.3
            if row == 0:
                rect('TopMetal1', x + 0.115, y - 4.0, x + UNIT - 0.115, y + 1.0)
            else:
                rect('TopMetal1', x + 0.115, y + UNIT - 1.0, x + UNIT - 0.115, y + UNIT + 4.0)
            for step in range(30):
                square('TopVia1', x + 2.0 + step * 1.4, y_edge, 0.42)

# TopMetal1 grid, less the tab windows
gap_x = [ARRAY_X + column * PITCH_X + (UNIT + PITCH_X) / 2 for column in range(5)]
grid_y0 = ARRAY_Y + UNIT + GRID[0]
grid_y1 = ARRAY_Y + 4 * PITCH_Y + UNIT + GRID[1]
grid = pya.Region()
for x in gap_x:
    grid.insert(pya.Box(nm(x - LINE / 2), nm(grid_y0), nm(x + LINE / 2), nm(grid_y1)))
for row in range(5):
    base = ARRAY_Y + row * PITCH_Y + UNIT
    grid.insert(pya.Box(nm(gap_x[0] - LINE / 2), nm(base + GRID[0]),
                        nm(gap_x[-1] + LINE / 2), nm(base + GRID[1])))
top.shapes(layer['TopMetal1']).insert(grid - windows)

# shields tied through the grid down to the sheet in every channel
for row in range(5):
    y0, y1 = channel(row, 'S')
    rect('TopMetal2', ARRAY_X + PITCH_X, y0, ARRAY_X + 4 * PITCH_X + UNIT, y1)
    for column in range(1, 5):
        xc = ARRAY_X + column * PITCH_X + UNIT / 2
        for dx in (-1.0, 1.0):
            square('TopVia2', xc + dx, (y0 + y1) / 2, 0.9)
        for dx in (-1.8, 1.8):
            square('TopVia1', xc + dx, (y0 + y1) / 2, 0.42)

# row edge covers, tied to the dummy columns
for row in range(1, 5):
    y = ARRAY_Y + row * PITCH_Y
    for y0, y1 in ((y + COVER[0], y + COVER[1]), (y + UNIT - COVER[1], y + UNIT - COVER[0])):
        rect('TopMetal2', ARRAY_X + UNIT / 2 - 3.0, y0, array_x1 - UNIT / 2 + 3.0, y1)
        for x in (ARRAY_X + UNIT / 2, array_x1 - UNIT / 2):
            for dx in (-1.2, 1.2):
                square('TopVia2', x + dx, (y0 + y1) / 2, 0.9)

# straps on TopMetal2, out to the spines
for y0, y1 in sorted(set(strap_y['A'])):
    rect('TopMetal2', spine_x['A'] - SPINE / 2, y0, ARRAY_X + 4 * PITCH_X + UNIT, y1)
for y0, y1 in sorted(set(strap_y['B'])):
    rect('TopMetal2', ARRAY_X + PITCH_X, y0, spine_x['B'] + SPINE / 2, y1)

stack_tm2 = block.via_stack('Metal3', 'TopMetal2')
for side in 'AB':
    net = spine_net[side]
    top_y = max(y1 for y0, y1 in strap_y[side])
    rect('TopMetal2', spine_x[side] - SPINE / 2, upper_y[net] - 1.0, spine_x[side] + SPINE / 2, top_y)
    place(stack_tm2, spine_x[side], upper_y[net])
    upper_x[net].append(spine_x[side])

# sheet down to the VSS track
stack_m5 = block.via_stack('Metal3', 'Metal5')
for x in (nmos_x0 + 20.0, pmos_x0 + 40.0):
    rect('Metal5', x - 1.5, upper_y['VSS'] - 0.4, x + 1.5, ARRAY_Y - 4.0)
    place(stack_m5, x, upper_y['VSS'])
    upper_x['VSS'].append(x)

# ----------------------------------------------------------------------------
# Cascode bias decoupling, casc on the top plate, VDD below
# ----------------------------------------------------------------------------

DECAP = 26.0
decap_x = -34.0
decap_y = -23.0
place(pcell('cmim', {'w': '%gu' % DECAP, 'l': '%gu' % DECAP}), decap_x, decap_y)
casc_x = decap_x + 6.0
vdd_x = decap_x + DECAP - 6.0
rect('TopMetal1', casc_x - 1.0, decap_y + DECAP - 1.0, casc_x + 1.0, upper_y['casc'])
place(block.via_stack('Metal3', 'TopMetal1'), casc_x, upper_y['casc'])
upper_x['casc'].append(casc_x)
rect('Metal5', vdd_x - 1.0, decap_y + DECAP, vdd_x + 1.0, upper_y['VDD'])
place(stack_m5, vdd_x, upper_y['VDD'])
upper_x['VDD'].append(vdd_x)

# ----------------------------------------------------------------------------
# Tracks and port labels
# ----------------------------------------------------------------------------

PORT_STUB = {'cs_run': nmos_x0}

for tracks, places in ((upper_y, upper_x), (lower_y, lower_x)):
    for net, y in tracks.items():
        xs = places[net] or [PORT_STUB[net], PORT_STUB[net] + 2.0]
        rect('Metal3', min(xs) - 0.5, y - TRACK_WIDTH / 2, max(xs) + 0.5, y + TRACK_WIDTH / 2)

labels = [(net, upper_y[net], upper_x[net]) for net in PORTS_UPPER]
labels += [(net, lower_y[net], lower_x[net] or [PORT_STUB[net]]) for net in LOWER_NETS
           if net not in ('IREF', 'stack', 'casc', 'nbias')]
for net, y, xs in labels:
    block.pin(net, 'Metal3', max(xs) + 0.5 - 0.2, y, TRACK_WIDTH / 2)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

block.write(GDS_OUT, PNG_OUT)

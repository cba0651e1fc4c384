# ----------------------------------------------------------------------------
# layout_level_shifter.py  level shifter in one row of devices
# ----------------------------------------------------------------------------
import os
import sys

GDS_OUT = globals().get('gds', 'build/gds/level_shifter.gds')
PNG_OUT = globals().get('png', 'doc/level_shifter.png')


sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout_kit import Block, nm  # noqa: E402

block = Block('level_shifter')
rect, square = block.rect, block.square
pcell, place, shapes_of = block.pcell, block.place, block.shapes_of


# ----------------------------------------------------------------------------
# Devices, left to right
# ----------------------------------------------------------------------------

# The latch is mirrored about the centre of its PMOS group, n1 on the left and
# n2 on the right. The force device and the VDDL inverter stand outside it.
# name, PCell, w, l, left diffusion, gate, right diffusion
LV_PMOS = [
    ('xpi', 'pmos',   0.6, 0.13, 'VDDL',  'in',    'inb'),
]
LV_NMOS = [
    ('xni', 'nmos',   0.3, 0.13, 'VSS',   'in',    'inb'),
]
NMOS_LEFT = [
    ('xno', 'nmosHV', 1.5, 0.45, 'out',   'n1',    'VSS'),
    ('xn1', 'nmosHV', 2,   0.45, 'VSS',   'in',    'n1'),
]
PMOS_CORE = [
    ('xpo', 'pmosHV', 3,   0.45, 'out',   'n1',    'VDD'),
    ('xp1', 'pmosHV', 0.5, 1.5,  'VDD',   'n2',    'n1'),
    ('xp2', 'pmosHV', 0.5, 1.5,  'n2',    'n1',    'VDD'),
    ('xpb', 'pmosHV', 3,   0.45, 'VDD',   'n2',    'out_b'),
]
NMOS_RIGHT = [
    ('xn2', 'nmosHV', 2,   0.45, 'n2',    'inb',   'VSS'),
    ('xnb', 'nmosHV', 1.5, 0.45, 'VSS',   'n2',    'out_b'),
]
NMOS_FORCE = [
    ('xnf', 'nmosHV', 2,   0.45, 'VSS',   'force', 'n2'),
]

UPPER_NETS = ['VDD', 'VDDL', 'VSS', 'inb', 'n1', 'n2', 'out', 'out_b']
LOWER_NETS = ['in', 'inb', 'n1', 'n2', 'force']
JOINED     = ['inb', 'n1', 'n2']
PORTS      = {'upper': ['VDD', 'VDDL', 'VSS', 'out', 'out_b'], 'lower': ['in', 'force']}

# ----------------------------------------------------------------------------
# Row geometry (um)
# ----------------------------------------------------------------------------

DEVICE_GAP   = 1.5      # Activ to Activ inside a group
WELL_GAP     = 3.0      # Activ to Activ across a well or oxide edge
PIN_Y        = 3.8      # drain vias, above the widest device
TAP_Y0       = 4.6      # tap Activ, 1 um tall for NBL.a
TAP_Y1       = 5.6
GATE_CONT_Y  = -0.7
GATE_VIA_Y   = -1.4
UPPER_Y0     = 6.2
LOWER_Y0     = -2.2
TRACK_PITCH  = 0.7
TRACK_WIDTH  = 0.4
WELL_MARGIN  = 1.2
OXIDE_MARGIN = 1.5
VIA          = 0.19
PAD          = 0.29

upper_y = {net: UPPER_Y0 + index * TRACK_PITCH for index, net in enumerate(UPPER_NETS)}
lower_y = {net: LOWER_Y0 - index * TRACK_PITCH for index, net in enumerate(LOWER_NETS)}
upper_x = {net: [] for net in UPPER_NETS}
lower_x = {net: [] for net in LOWER_NETS}


def via12_column(x, y_from, y_to):
    square('Via1', x, y_from, VIA)
    square('Metal2', x, y_from, PAD)
    rect('Metal2', x - PAD / 2, y_from, x + PAD / 2, y_to)
    square('Metal2', x, y_to, PAD)
    square('Via2', x, y_to, VIA)


def draw_row(devices, x_start, rail_net):
    # Sources on the rail net run up into the tap in Metal1. Returns the
    # right edge and the gap centres, where rail vias can drop.
    x, gaps = x_start, []
    for name, kind, w, l, left, gate, right in devices:
        cell = pcell(kind, {'w': '%gu' % w, 'l': '%gu' % l, 'ng': '1'})
        place(cell, x, 0)
        strips = [box.moved(nm(x), 0) for box in shapes_of(cell, 'Metal1')]
        poly = shapes_of(cell, 'GatPoly')[0].moved(nm(x), 0)
        for strip, net in ((strips[0], left), (strips[-1], right)):
            xc = strip.center().x / 1000.0
            if net == rail_net:
                rect('Metal1', strip.left / 1000.0, w - 0.1, strip.right / 1000.0, TAP_Y0 + 0.3)
            else:
                rect('Metal1', xc - PAD / 2, w - 0.1, xc + PAD / 2, PIN_Y + PAD / 2)
                via12_column(xc, PIN_Y, upper_y[net])
                upper_x[net].append(xc)

        # gate contact below the channel
        gx = poly.center().x / 1000.0
        rect('GatPoly', gx - 0.2, -1.0, gx + 0.2, poly.bottom / 1000.0 + 0.05)
        square('Cont', gx, GATE_CONT_Y, 0.16)
        rect('Metal1', gx - PAD / 2, GATE_VIA_Y - PAD / 2 - 0.05, gx + PAD / 2, GATE_CONT_Y + 0.13)
        via12_column(gx, GATE_VIA_Y, lower_y[gate])
        lower_x[gate].append(gx)

        x += shapes_of(cell, 'Activ')[0].width() / 1000.0
        gaps.append(x + DEVICE_GAP / 2)
        x += DEVICE_GAP
    return x - DEVICE_GAP, gaps[:-1]


def draw_group(devices, x_start, rail_net, tap):
    # one row of devices, its tap strip and a via from the tap to the rail track
    x_end, gaps = draw_row(devices, x_start, rail_net)
    place(pcell(tap, {'w': '%gu' % (x_end - x_start + 1.0), 'l': '1u'}), x_start - 0.5, TAP_Y0)
    # A lone device has no gap, so its tap strip runs on to the left for the via.
    via_x = gaps[len(gaps) // 2] if gaps else x_start - 0.8
    rect('Metal1', min(x_start, via_x) - 0.5, TAP_Y0 + 0.1, x_end + 0.5, TAP_Y1 - 0.1)
    square('Via1', via_x, (TAP_Y0 + TAP_Y1) / 2, VIA)
    rect('Metal2', via_x - PAD / 2, (TAP_Y0 + TAP_Y1) / 2 - PAD / 2, via_x + PAD / 2, upper_y[rail_net] + PAD / 2)
    square('Via2', via_x, upper_y[rail_net], VIA)
    upper_x[rail_net].append(via_x)
    return x_end


# ----------------------------------------------------------------------------
# VDDL inverter, thin oxide, in its own well
# ----------------------------------------------------------------------------

lv_p0 = 0.0
lv_p1 = draw_group(LV_PMOS, lv_p0, 'VDDL', 'ntap1')
rect('NWell', lv_p0 - WELL_MARGIN, -1.2, lv_p1 + WELL_MARGIN, TAP_Y1 + 0.8)

lv_n0 = lv_p1 + WELL_GAP
lv_n1 = draw_group(LV_NMOS, lv_n0, 'VSS', 'ptap1')

# ----------------------------------------------------------------------------
# Latch and output inverters, thick oxide
# ----------------------------------------------------------------------------

left_0 = lv_n1 + WELL_GAP
left_1 = draw_group(NMOS_LEFT, left_0, 'VSS', 'ptap1')

core_0 = left_1 + WELL_GAP
core_1 = draw_group(PMOS_CORE, core_0, 'VDD', 'ntap1')
rect('NWell', core_0 - WELL_MARGIN, -1.2, core_1 + WELL_MARGIN, TAP_Y1 + 0.8)

right_0 = core_1 + WELL_GAP
right_1 = draw_group(NMOS_RIGHT, right_0, 'VSS', 'ptap1')

force_0 = right_1 + DEVICE_GAP + 1.0
force_1 = draw_group(NMOS_FORCE, force_0, 'VSS', 'ptap1')

# One oxide marker over every thick device avoids notches between groups.
rect('ThickGateOx', left_0 - OXIDE_MARGIN, -1.5, force_1 + OXIDE_MARGIN, TAP_Y1 + 1.0)

# ----------------------------------------------------------------------------
# Nets in both channels, joined right of the row
# ----------------------------------------------------------------------------

# The columns stand far enough out that the cell is centred on the latch.
COLUMN_PITCH = 0.8
centre = (core_0 + core_1) / 2
cell_left = block.top.dbbox().left
column_x = max(force_1 + 2.0, 2 * centre - cell_left - len(JOINED) * COLUMN_PITCH)
for net in JOINED:
    square('Via2', column_x, lower_y[net], VIA)
    square('Via2', column_x, upper_y[net], VIA)
    rect('Metal2', column_x - PAD / 2, lower_y[net] - PAD / 2, column_x + PAD / 2, upper_y[net] + PAD / 2)
    lower_x[net].append(column_x)
    upper_x[net].append(column_x)
    column_x += COLUMN_PITCH

# ----------------------------------------------------------------------------
# Tracks and port labels
# ----------------------------------------------------------------------------

right_edge = column_x
for tracks, places in ((upper_y, upper_x), (lower_y, lower_x)):
    for net, y in tracks.items():
        xs = places[net]
        x1 = right_edge if net in PORTS['upper'] + PORTS['lower'] else max(xs) + 0.5
        rect('Metal3', min(xs) - 0.5, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)

for side, tracks in (('upper', upper_y), ('lower', lower_y)):
    for net in PORTS[side]:
        block.pin(net, 'Metal3', right_edge - 0.2, tracks[net], TRACK_WIDTH / 2)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

block.write(GDS_OUT, PNG_OUT)

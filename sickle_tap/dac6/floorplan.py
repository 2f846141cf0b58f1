# ------------------------------------------------------------------
# floorplan.py   DAC6 floor-plan rules and switch row order
# ------------------------------------------------------------------

SEGMENTS = 8

# ==================================================================
# Rules, nm
# ==================================================================

GRID_NM      = 5
WIRE         = 320      # met1 tracks, met2 drops and via pads
VIA          = 260
SPACE        = 140
PITCH        = WIRE + SPACE
PIN_VIA      = 250      # via centre inside a switch cell, from its edge
CLEAR        = 360      # channel edge to the nearest track centre
GROUP_GAP    = 1000     # between switch groups, room for one B riser
STRAP        = 480      # VSS and VDD straps on the block's sides
DRIVER_GAP   = 2000     # fine decoder to HIZ_N driver: their n-wells are VP and VDD
VP_SPINE     = 1000     # met3 from the VP strap to the switch row and decoder rails
VIA2         = 280      # via2 as Magic draws it
VIA2_PAD     = 480      # met2 under a via2 off a rail
ROW_LEFT     = 1500
INPUT_REACH  = 800      # decoder edge to the nearest input drop
DECODER_GAP  = 2500
SEARCH_STEP  = 50
SEARCH_STEPS = 40

# ==================================================================
# Switch row
# ==================================================================

# Each group of switch cells is followed by a gap named after the net
# that its B riser takes up. A bottom or top switch of several units is
# one cell of that many fingers, or several side by side where one cell
# would be too wide.
def instance_names(prefix, tap, cells):
    return [f"{prefix}{tap}"] if cells == 1 else [f"{prefix}{tap}_{index}" for index in range(cells)]


def tap_cells(design, name, prefix):
    """The instances and cell kinds of each segment's bottom or top switch, segment by segment."""
    from .cells import switch
    return [list(zip(instance_names(prefix, m, len(counts)), (switch.kind(name, count) for count in counts)))
            for m, counts in enumerate(switch.parts(design, name))]


def row(design):
    """Switch instances and B riser gaps in row order, as (name, kind); a gap's kind is None."""
    cells = []
    for name, prefix, gap in (("bot", "XB", "FB"), ("top", "XT", "FT")):
        cells += [cell for segment in tap_cells(design, name, prefix) for cell in segment]
        cells.append((gap, None))
    cells += [(f"XF{k}", "fine") for k in range(SEGMENTS)] + [("X", None)]
    return cells + [("XO", "out"), ("OUT", None)]


def row_length(cells, widths):
    """Length of the switch row in nm, cells and gaps, from the row and each kind's cell width in nm."""
    return sum(widths[kind] if kind else GROUP_GAP for _, kind in cells)


def channel_height(tracks):
    """Height in nm of a routing channel of the given number of met1 tracks."""
    return 2 * CLEAR + (tracks - 1) * PITCH


def track_y(low, track):
    """y in nm of a met1 track of a routed channel whose first track is CLEAR above `low`."""
    return low + CLEAR + track * PITCH

#----------------------------------------------------------------------
# outline.py   outline that the layout generator draws
#----------------------------------------------------------------------

import math
import re
import sys

# The arithmetic of the floorplan section of layout/strongarm_sa.tcl,
# in the same order, so that the sizer sees the drawn outline. Every
# length is in um.

RING_INNER = 0.295
DIFF_GAP   = 0.28
N_HEAD     = 0.275
P_HEAD     = 0.32
GAP_HALF   = 0.9
LATCH_IN   = 1.1
ROLES      = ("tail", "input", "latch_n", "latch_p", "precharge", "inverter_p", "inverter_n")
FINGERS    = {"input": 2}


class OutlineError(Exception):
    """The sizes cannot be drawn by the floorplan."""


def tcl_round(value):
    return math.floor(value + 0.5)


def ceil_grid(value):
    return math.ceil(value / 0.01 - 1e-6) * 0.01


def stripe(length):
    return length / 2.0 + 0.145


def outline(table, snapped=True):
    """(width, height) in um of the cell drawn for a table {role: {w, l, nf}}. Unsnapped, the
    fingers keep their exact widths, the outline is not rounded up to the 10 nm grid, which keeps
    the area continuous for the sizer's search, and the dummies' width comes third."""
    grid = ceil_grid if snapped else (lambda value: value)
    pq = "precharge_pq" in table
    roles = ROLES + (("precharge_pq",) if pq else ())
    width, length = {}, {}
    for role in roles:
        if role not in table:
            raise OutlineError(f"no [{role}] in the sizes")
        entry = table[role]
        if entry["nf"] != FINGERS.get(role, 1):
            raise OutlineError(f"[{role}] has nf = {entry['nf']}, the floorplan draws {FINGERS.get(role, 1)}")
        exact = entry["w"] / entry["nf"]
        width[role] = tcl_round(exact / 0.01) * 0.01 if snapped else exact
        length[role] = tcl_round(entry["l"] / 0.01) * 0.01

    def half_diff(role):
        return (length[role] + 0.58) / 2.0

    # row D, tail and dummies
    dummy_len = length["input"]
    row_d_h = max(length["tail"], dummy_len) + 0.58
    ring_y0 = RING_INNER - 0.085
    y_in_b = ring_y0 + 0.115 + 0.14 + 0.13
    row_d_bot = max(RING_INNER + DIFF_GAP, y_in_b + 0.43 - row_d_h / 2.0)
    row_d_top = row_d_bot + row_d_h
    tail_half = width["tail"] / 2.0

    # row A, input quad
    col_outer = GAP_HALF + width["input"]
    in_pitch = length["input"] + 0.29
    row_a_bot = row_d_top + DIFF_GAP
    y_top = row_a_bot + 0.145 + 2 * in_pitch
    row_a_top = y_top + 0.145
    in_head = col_outer + N_HEAD
    dummy_w = col_outer - (tail_half + 0.44 + 0.21 + 0.13)
    if snapped and tcl_round(dummy_w / 0.01) * 0.01 < 0.42:
        raise OutlineError("the tail leaves the dummies less than 0.42 um")

    # row L, NMOS latch
    latch_outer = LATCH_IN + width["latch_n"]
    row_l_bot = row_a_top + DIFF_GAP
    y_lg = row_l_bot + (length["latch_n"] + 0.58) / 2.0
    row_l_top = y_lg + stripe(length["latch_n"]) + 0.145
    cross_high = y_lg + 0.9

    # row P
    row_p_bot = max(cross_high + P_HEAD, row_l_top + 0.34 + 0.5)
    column, x, previous = {}, 0.8, ""
    for role in ("latch_p", "precharge", *(("precharge_pq",) if pq else ()), "inverter_p"):
        if role == "inverter_p":
            clock_x = x + stripe(length[previous]) + 0.4
            x = clock_x + 0.4 + stripe(length[role])
        elif previous:
            x = x + half_diff(previous) + DIFF_GAP + half_diff(role)
        column[role] = x
        previous = role
    well_x = column["inverter_p"] + half_diff("inverter_p") + 0.18
    inv_n_x = well_x + 0.34 + half_diff("inverter_n")
    p_tall = max(width["latch_p"], width["precharge"], width["inverter_p"], width["precharge_pq"] if pq else 0)
    pre_head = row_p_bot + width["precharge"] + P_HEAD
    pq_head = row_p_bot + (width["precharge_pq"] if pq else width["precharge"]) + P_HEAD
    tap_top = max(pre_head, pq_head) + 0.3 + 0.27

    # outline
    gate_far = in_head + 0.415
    half_width = max(gate_far + 0.115 + 0.14 + 0.325 - DIFF_GAP - RING_INNER, in_head + 0.36,
                     latch_outer + 0.13, inv_n_x + half_diff("inverter_n")) + DIFF_GAP + RING_INNER
    top_inner = max(tap_top + 0.18, row_p_bot + p_tall + 0.31) + 0.13
    implant_gap = (top_inner - 0.125) - (row_p_bot + p_tall + 0.125)
    if 0.37 - 1e-9 <= implant_gap < 0.38:
        top_inner += 0.38 - implant_gap
    if snapped:
        return 2 * grid(half_width), grid(top_inner + RING_INNER)
    return 2 * grid(half_width), grid(top_inner + RING_INNER), dummy_w


def area(table):
    cell_width, cell_height = outline(table)
    return cell_width * cell_height


# The generator cannot draw a tail that leaves the dummies under 0.42 um.
# The search sees such a point as this much more area a um short, so
# that it turns back without a step in its constraint.
DUMMY_PENALTY_UM2 = 1000.0


def search_area(table):
    """The unsnapped area, and the penalty of dummies that are too short."""
    cell_width, cell_height, dummy_w = outline(table, snapped=False)
    return cell_width * cell_height + DUMMY_PENALTY_UM2 * max(0.0, 0.42 - dummy_w)


PRINTED = re.compile(r"strongarm_sa\.tcl: outline (\S+) x (\S+) um")


def printed_outline(log):
    """(width, height) that the generator printed in its log."""
    found = PRINTED.findall(log)
    if len(found) != 1:
        raise OutlineError(f"the generator's log holds {len(found)} outline lines, not 1")
    try:
        return tuple(float(value) for value in found[0])
    except ValueError:
        raise OutlineError(f"the generator printed an outline that is not a number: {found[0]}") from None


def main(argv=None):
    from . import sizes
    arguments = argv if argv is not None else sys.argv[1:]
    if len(arguments) != 1:
        print("usage: python3 -m zinlatch.outline SIZES", file=sys.stderr)
        return 2
    try:
        table = sizes.load(arguments[0])
        cell_width, cell_height = outline(dict(table))
    except (OutlineError, sizes.SizesError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"outline {cell_width:.2f} x {cell_height:.2f} um, {cell_width * cell_height:.2f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())

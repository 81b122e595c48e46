"""esmaj_atmrl_1 layout generator"""

from esmaj.generator import ceil5

# Devices from left to right in each row
# The final inverter stands at the left end and shares VSS and VDD with the first
# latch's output inverter. Each latch keeps its clocked stack in one piece of
# diffusion, MNK -FN- MNF -N- MNT and MPK -FP- MPF -N- MPT, so that MNF and MPF
# share a gate line cut between the rows (GATEB below, GATE above), and MNT and MPT
# another (GATE below, GATEB above). The first latch reads from the left O L K F T,
# gap, J, gap, I G, and the second and third are mirrored, so that the input
# buffer and the GATEB inverter face the left and the output inverter the right.
NMOS = ("MNQ",
        "MNO1", "MNL1", "MNK1", "MNF1", "MNT1", "MNJ1", "MNI1", "MNG1",
        "MNG2", "MNI2", "MNJ2", "MNT2", "MNF2", "MNK2", "MNL2", "MNO2",
        "MNG3", "MNI3", "MNJ3", "MNT3", "MNF3", "MNK3", "MNL3", "MNO3")
PMOS = ("MPQ",
        "MPO1", "MPL1", "MPK1", "MPF1", "MPT1", "MPJ1", "MPI1", "MPG1",
        "MPG2", "MPI2", "MPJ2", "MPT2", "MPF2", "MPK2", "MPL2", "MPO2",
        "MPG3", "MPI3", "MPJ3", "MPT3", "MPF3", "MPK3", "MPL3", "MPO3")

# Diffusion gaps before a device, in nm
# Each gap holds GatPoly lines that take a net from row to row: QB before MNL1 and
# MNG3, DB before MNI1, MNJ2 and MNJ3, GATEB and DD before MNJ1, MNT2 and MNT3, and
# NB and a contact for N before MNO2. One jumper needs 810 nm beside a contact of
# another net, and two lines 1135 nm, or 1200 nm where a pad on the highest track
# faces a pad on the pmos contact row.
GAPS = {"MNL1": 810, "MNJ1": 1135, "MNI1": 810,
        "MNJ2": 810, "MNT2": 1200, "MNO2": 1200,
        "MNG3": 810, "MNJ3": 810, "MNT3": 1135}

# Devices turned against the schematic where both turns are free
# The mirrored latches' MNJ and MPJ take DD towards the clocked stack, and MNO2,
# MPO2, MNL3, MPL3, MNO3 and MPO3 take QB and NB away from it.
FLIPS = ("MNJ2", "MPJ2", "MNO2", "MPO2", "MNJ3", "MPJ3", "MNL3", "MPL3", "MNO3", "MPO3")

# Latches, with 1 where the input buffer lies right of the clocked stack, and
# whether D and GATE run past the stack
LATCHES = ((1, 1, False), (2, -1, True), (3, -1, False))

# Longest run of a pin pad beside a track, in nm
PAD_RUN = 950

# Input nets
INPUT = "D"
CLOCK = "GATE"


def draw(sketch):
    """Wire the rows on GatPoly and Metal1 and place the pins"""
    rules = sketch.rules
    wire, space, pitch, gate = sketch.wire, sketch.space, sketch.pitch, sketch.gate
    poly_pad, contact = sketch.poly_pad, sketch.contact
    half, endcap = pitch // 2, contact // 2 + rules.nm("M1_c1")
    bottom, top = sketch.contact_y["nmos"], sketch.contact_y["pmos"]
    gat_b, gat_d = rules.nm("Gat_b"), rules.nm("Gat_d")

    # Metal1 tracks between the rows, from the bottom
    step = wire + space
    track = [sketch.metal_high - (5 - k) * step for k in range(6)]
    if track[0] < sketch.metal_low:
        raise ValueError("the tracks between the rows start at %d nm, below the limit of %d nm"
                         % (track[0], sketch.metal_low))

    # Place jumpers one diffusion end, Gat.d and half a pad from a column
    # Two jumpers keep Gat.b between a pad on the highest track and a pad on the
    # pmos contact row. A contact moved off its gate by half a pad less half a gate
    # keeps Gat.d and Cnt.e from a wider neighbour's diffusion and M1.b from a
    # column's wire.
    reach = sketch.extension + gat_d + poly_pad // 2
    rise = top - poly_pad // 2 - track[5] - poly_pad // 2
    apart = ceil5(poly_pad + int((gat_b ** 2 - rise ** 2) ** 0.5) + 1)
    shift = poly_pad // 2 - gate // 2

    # Move the low contacts of an end latch's L, K and F gates apart
    # The L contact moves 100 nm towards K, clear of NB's stub, the K contact towards
    # F as far as M1.b from the F contact's wire allows, and the F contact away from
    # K until the two pads keep Gat.b.
    nudge = 100
    k_shift = pitch - 2 * endcap - space
    f_shift = gat_b - (pitch - poly_pad - k_shift)
    sketch.draw_rows()

    slots = {slot.device.name: (slot, x) for row in ("nmos", "pmos") for slot, x in zip(sketch.slots[row], sketch.gates)}

    def line(name):
        return slots[name][1]

    def width(name):
        return slots[name][0].width

    def span(net, x0, x1, y, ends=(endcap, endcap)):
        # Draw a track from x0 to x1 that runs the given lengths past each end
        left, right = (x0, x1) if x0 <= x1 else (x1, x0)
        first, last = ends if x0 <= x1 else ends[::-1]
        sketch.horizontal(net, left - first, right + last, y)

    def side_contact(net, x, y, towards):
        # Contact a gate moved off its line, with Metal1 past it above and below only
        sketch.poly_contact(net, x, y)
        sketch.metal(net, x - contact // 2, y - endcap, x + contact // 2, y + endcap)
        span(net, x, towards, y, (contact // 2, wire // 2))

    def jumper(net, x, ys):
        # Draw a GatPoly line across the given heights with a contact at each
        sketch.box("GatPoly", net, x - gate // 2, min(ys), x + gate // 2, max(ys))
        for y in ys:
            sketch.poly_contact(net, x, y)

    def link(net, column, x, rows=("nmos", "pmos")):
        # Join a diffusion column to a jumper on its contact row
        for row in rows:
            span(net, column, x, sketch.contact_y[row], (wire // 2, endcap))

    def tap(net, x0, x1, y):
        # Join a jumper to a gate line with a GatPoly bar across the column between
        sketch.box("GatPoly", net, min(x0, x1) - gate // 2, y - gate // 2, max(x0, x1) + gate // 2, y + gate // 2)

    clocks, inputs = [], []
    for k, sign, through in LATCHES:
        n, nb, gateb, db, dd = "N%d" % k, "NB%d" % k, "GATEB%d" % k, "DB%d" % k, "DD%d" % k
        o, l, kk, f, t = (line(name % k) for name in ("MNO%d", "MNL%d", "MNK%d", "MNF%d", "MNT%d"))
        j, i, g = (line(name % k) for name in ("MNJ%d", "MNI%d", "MNG%d"))
        middle = f + sign * half

        # Take DD across its gap on both rows and a jumper
        t_column, j_column = t + sign * half, j - sign * half
        dd_jumper = j_column - sign * reach
        for row in ("nmos", "pmos"):
            span(dd, t_column, j_column, sketch.contact_y[row], (wire // 2, wire // 2))
        jumper(dd, dd_jumper, (bottom, top))
        sketch.probe(dd, (t_column + dd_jumper) // 2, bottom)

        # Take DB over a jumper and a GatPoly bar to the J gate
        # The bar runs midway between MNJ's and MPJ's diffusion.
        i_column = i - sign * half
        db_jumper = i_column - sign * reach
        db_bar = (sketch.nmos_low + width("MNJ%d" % k) + sketch.pmos_high - width("MPJ%d" % k)) // 2
        link(db, i_column, db_jumper)
        jumper(db, db_jumper, (bottom, top))
        tap(db, db_jumper, j, db_bar)
        sketch.probe(db, (i_column + db_jumper) // 2, bottom)

        # Take GATEB on two tracks to MNF's gate piece and to a jumper beside MNT
        # The jumper reaches MPT's gate piece with a GatPoly bar from its high contact,
        # clear of MNT's piece, which ends at the GATE contact, and of MPT's
        # diffusion. Where D runs past the stack, the high contact stands on the
        # highest track. Elsewhere GATEB steps down to the D track at the DD jumper,
        # so that the jumpers need less space.
        g_column = g + sign * half
        gateb_jumper = t_column + sign * reach
        gateb_high = track[5] if through else track[4]
        gateb_bar = gateb_high - poly_pad // 2 - gate // 2 if through else track[3] + poly_pad // 2 + gat_b + gate // 2
        if (gateb_bar + gate // 2 + gat_d > sketch.pmos_high - width("MPT%d" % k)
                or gateb_bar - gate // 2 < track[3] + poly_pad // 2 + gat_b):
            raise ValueError("latch %d has no room for the GATEB bar under MPT%d" % (k, k))
        if abs(dd_jumper - gateb_jumper) < (apart if through else poly_pad // 2 + gat_b + gate // 2):
            raise ValueError("latch %d leaves %d nm between its GATEB and DD jumpers" % (k, abs(dd_jumper - gateb_jumper)))
        sketch.vertical(gateb, g_column, bottom, track[1])
        sketch.vertical(gateb, g_column, track[5], top)
        f_low = f + sign * f_shift
        span(gateb, g_column, f_low, track[1], (wire // 2, endcap))
        if through:
            span(gateb, g_column, gateb_jumper, track[5], (wire // 2, endcap))
        else:
            span(gateb, g_column, dd_jumper, track[5], (wire // 2, wire // 2))
            sketch.vertical(gateb, dd_jumper, track[4], track[5])
            span(gateb, dd_jumper, gateb_jumper, track[4], (wire // 2, endcap))
        jumper(gateb, gateb_jumper, (track[1], gateb_high))
        tap(gateb, gateb_jumper, t, gateb_bar)
        sketch.poly_contact(gateb, f_low, track[1])
        sketch.probe(gateb, (i + g) // 2, track[1])

        # Contact the GATE and D gates
        for x in (f, t, g):
            sketch.poly_contact(CLOCK, x, track[3])
        clocks.extend((f, g))
        sketch.poly_contact(INPUT, i, track[4])
        inputs.append(i)

        # Join N from the clocked stack to L and O
        # N leaves the stack on the lowest track and on the highest one that D leaves
        # free.
        l_column = l - sign * half
        n_high = track[5] if through else track[4]
        sketch.vertical(n, middle, bottom, track[0])
        sketch.vertical(n, middle, n_high, top)
        sketch.probe(n, (kk + f) // 2, track[0])
        if through:
            # Reach O's gate from the highest track, and take NB over a jumper
            # MPO is too wide for a contact on the highest track, so the contact stands
            # in the gap beside MPO's column, and a GatPoly bar runs below MPO's
            # diffusion to the gate.
            o_column = o + sign * half
            n_contact = o_column + sign * reach
            n_bar = sketch.pmos_high - width("MPO%d" % k) - gat_d - gate // 2
            nb_jumper = l_column - sign * reach
            if abs(n_contact - nb_jumper) < apart:
                raise ValueError("latch %d leaves %d nm between its NB jumper and N contact" % (k, abs(n_contact - nb_jumper)))
            span(n, middle, o, track[0], (wire // 2, endcap))
            sketch.poly_contact(n, l, track[0])
            sketch.poly_contact(n, o, track[0])
            span(n, middle, n_contact, track[5], (wire // 2, endcap))
            sketch.poly_contact(n, n_contact, track[5])
            tap(n, n_contact, o, n_bar)
            sketch.box("GatPoly", n, n_contact - poly_pad // 2, min(n_bar, track[5]), n_contact + poly_pad // 2, track[5])
            link(nb, l_column, nb_jumper)
            jumper(nb, nb_jumper, (bottom, track[1], top))
            span(nb, nb_jumper, kk, track[1])
            sketch.poly_contact(nb, kk, track[1])
            d_pad = n_contact - sign * (endcap + space)
            d_end = d_pad - sign * PAD_RUN
        else:
            # Reach O between NB's stubs, and take NB to both ends of the K gate
            # NB's low stub leans away from L, so that it keeps M1.b from the low N
            # contact's wire. The high NB contact moves off the K gate, clear of MPL's
            # wider diffusion.
            n_low = l + sign * nudge
            nb_low = n_low - sign * (endcap + space + wire // 2)
            k_low = kk + sign * k_shift
            span(n, middle, n_low, track[0], (wire // 2, endcap))
            sketch.poly_contact(n, n_low, track[0])
            sketch.poly_contact(n, l, track[4])
            side_contact(n, o + sign * shift, track[4], middle)
            sketch.vertical(nb, nb_low, bottom - endcap, track[1])
            sketch.vertical(nb, l_column, track[5], top)
            span(nb, nb_low, k_low, track[1], (wire // 2, endcap))
            span(nb, l_column, kk + sign * shift, track[5], (wire // 2, endcap))
            sketch.poly_contact(nb, k_low, track[1])
            sketch.poly_contact(nb, kk + sign * shift, track[5])
        sketch.probe(nb, (l + kk) // 2, track[1])

    # Run GATE and D along the cell
    span(CLOCK, min(clocks), max(clocks), track[3])
    span(INPUT, min(inputs), max(inputs), track[4])

    # Give GATE a pad over the free D track beside the first latch's J gate
    # A via needs more Metal1 than a track. The pad starts clear of GATEB's step at
    # the DD jumper and runs beside the QB and GATEB tracks for less than 1 um,
    # which keeps M1.e's wider space out.
    g_pad = line("MNJ1") - half - reach + wire // 2 + space
    sketch.metal(CLOCK, g_pad, track[3] - wire // 2, g_pad + PAD_RUN, track[4] + wire // 2)
    sketch.label(CLOCK, g_pad + PAD_RUN // 2, (track[3] + track[4]) // 2)

    # Give D a pad over the free N track beyond the second latch's N contact
    sketch.metal(INPUT, d_pad, track[4] - wire // 2, d_end, track[5] + wire // 2)
    sketch.label(INPUT, (d_pad + d_end) // 2, (track[4] + track[5]) // 2)

    # Take QB from the output inverters to the final inverter's gate
    # The first latch's QB and the second's cross on jumpers in the gaps beside
    # them, and the third's on a strap at the right end, past which nothing runs.
    # The final inverter's contact moves right of its gate, clear of the Q strap.
    q_column = line("MNQ") - half
    qb_contact = line("MNQ") + shift
    o1_column, o2_column, o3_column = line("MNO1") + half, line("MNO2") + half, line("MNO3") + half
    for column in (o1_column, o2_column):
        qb_jumper = column + reach
        link("QB", column, qb_jumper)
        jumper("QB", qb_jumper, (bottom, track[2], top))
    sketch.vertical("QB", o3_column, bottom, top)
    side_contact("QB", qb_contact, track[2], o3_column)
    sketch.probe("QB", (line("MNL1") + line("MNK1")) // 2, track[2])

    # Strap Q across the band at the cell's first column
    sketch.vertical("Q", q_column, bottom, top)
    sketch.label("Q", q_column, (bottom + top) // 2)

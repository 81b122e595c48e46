"""esmaj_atmrl_1 layout generator"""

from esmaj.generator import ceil5

# Devices from left to right in each row
# The final inverter stands at the left end, then the three latches, the second
# drawn mirrored so that it shares a QB jumper with the first and a VSS column with
# the third. The first latch's nmos row reads VSS -a- GATEB1, gap, N1 -c- FN1 -f-
# VSS, N1 -b- D, gap, NB1 -d- VSS -e- QB, and its pmos row VDD -a- GATEB1, gap,
# D -c- N1, VDD -f- FP1 -b- N1, gap, NB1 -d- VDD -e- QB. The gates are GATE (a, b),
# GATEB1 (c), NB1 (f) and N1 (d, e), so no gate line is cut.
NMOS = ("MNQ", "MNG1", "MNF1", "MNK1", "MNT1", "MNL1", "MNO1",
        "MNO2", "MNL2", "MNT2", "MNK2", "MNF2", "MNG2",
        "MNG3", "MNF3", "MNK3", "MNT3", "MNL3", "MNO3")
PMOS = ("MPQ", "MPG1", "MPT1", "MPK1", "MPF1", "MPL1", "MPO1",
        "MPO2", "MPL2", "MPF2", "MPK2", "MPT2", "MPG2",
        "MPG3", "MPT3", "MPK3", "MPF3", "MPL3", "MPO3")

# Diffusion gaps before a device, in nm
# Each gap holds GatPoly jumpers that take a net from the nmos row to the pmos
# row: GATEB before the c gate, D and NB before the d gate, and QB between the
# first two latches. A single jumper needs 760 nm and a pair 1220 nm.
GAPS = {"MNF1": 760, "MNL1": 1220, "MNO2": 760, "MNT2": 1220, "MNG2": 760, "MNF3": 760, "MNL3": 1220}

# Devices turned against the schematic where both turns are free
# Each latch's D columns must face its gaps, so that D reaches a jumper or the
# pmos row's stub without crossing N.
FLIPS = ("MPT1", "MNT2", "MPT3")

# Latches with their direction, from the left
LATCHES = ((1, 1), (2, -1), (3, 1))

# Longest run of the GATE pad beside QB's track, in nm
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

    # Metal1 tracks between the rows, from the bottom
    step = wire + space
    names = ("n_low", "qb", "clock", "gateb", "nb", "n_high")
    levels = {name: sketch.metal_high - (len(names) - 1 - k) * step for k, name in enumerate(names)}
    if levels["n_low"] < sketch.metal_low:
        raise ValueError("the tracks between the rows start at %d nm, below the limit of %d nm"
                         % (levels["n_low"], sketch.metal_low))
    low_d, high_d = levels["gateb"], levels["nb"]

    # Place jumpers one diffusion end, Gat.d and half a pad from a column
    reach = sketch.extension + rules.nm("Gat_d") + poly_pad // 2
    pair = poly_pad + rules.nm("Gat_b")
    clear = max(rules.nm("Cnt_e") + contact // 2, rules.nm("Gat_d") + poly_pad // 2)
    sketch.draw_rows()

    slots = {slot.device.name: (slot, x) for row in ("nmos", "pmos") for slot, x in zip(sketch.slots[row], sketch.gates)}

    def line(name):
        return slots[name][1]

    def width(name):
        return slots[name][0].width

    def jumper(net, x, ys):
        # Draw a GatPoly line across the given heights with a contact at each
        sketch.box("GatPoly", net, x - gate // 2, min(ys), x + gate // 2, max(ys))
        for y in ys:
            sketch.poly_contact(net, x, y)

    def span(net, x0, x1, y, ends=(wire // 2, wire // 2)):
        # Draw a track from x0 to x1 that runs the given lengths past each end
        left, right = (x0, x1) if x0 <= x1 else (x1, x0)
        first, last = ends if x0 <= x1 else ends[::-1]
        sketch.horizontal(net, left - first, right + last, y)

    def gate_contact(net, x, y, towards):
        # Contact a gate line on a track that arrives from the side towards
        sketch.poly_contact(net, x, y)
        span(net, towards, x, y, (endcap, endcap))

    def link(net, column, x, rows=("nmos", "pmos")):
        # Join a diffusion column to a jumper on its contact row
        for row in rows:
            span(net, column, x, sketch.contact_y[row], (wire // 2, endcap))

    # Wire each latch
    d_path = []
    for k, sign in LATCHES:
        a, c, f, b = line("MNG%d" % k), line("MNF%d" % k), line("MNK%d" % k), line("MNT%d" % k)
        d, e = line("MNL%d" % k), line("MNO%d" % k)
        gateb, n, nb = "GATEB%d" % k, "N%d" % k, "NB%d" % k
        gateb_column, nb_column = a + sign * half, d - sign * half
        k0, k1, k4, k5 = c - sign * half, c + sign * half, b - sign * half, b + sign * half
        gateb_jumper, d_jumper = gateb_column + sign * reach, k5 + sign * reach
        nb_jumper = d_jumper + sign * pair
        if nb_jumper != nb_column - sign * reach:
            raise ValueError("latch %d leaves %d nm between its D and NB jumpers" % (k, abs(nb_column - d_jumper)))

        # Take GATEB from the inverter's column over a jumper to the c gate
        link(gateb, gateb_column, gateb_jumper)
        jumper(gateb, gateb_jumper, (bottom, levels["gateb"], top))
        gate_contact(gateb, c, levels["gateb"], gateb_jumper)
        sketch.probe(gateb, (gateb_jumper + c) // 2, levels["gateb"])

        # Join N's columns on the lowest and highest tracks to the d and e gates
        # The pmos contacts sit just clear of MPO's diffusion, below the highest track.
        for x in (k0, k4):
            sketch.vertical(n, x, bottom, levels["n_low"])
        for x in (k1, k5):
            sketch.vertical(n, x, levels["n_high"], top)
        span(n, k0, e, levels["n_low"], (wire // 2, endcap))
        span(n, k1, e, levels["n_high"])
        n_high = sketch.pmos_high - max(width("MPL%d" % k), width("MPO%d" % k)) - clear
        for x in (d, e):
            sketch.poly_contact(n, x, levels["n_low"])
            sketch.poly_contact(n, x, n_high)
            sketch.vertical(n, x, n_high - endcap, levels["n_high"])
        sketch.probe(n, (k1 + f) // 2, levels["n_low"])

        # Take NB from the loop inverter's column over a jumper to the f gate
        link(nb, nb_column, nb_jumper)
        jumper(nb, nb_jumper, (bottom, levels["nb"], top))
        gate_contact(nb, f, levels["nb"], nb_jumper)
        sketch.probe(nb, (b + k5) // 2, levels["nb"])

        # Bring D down from MPT's column and up from MNT's over a jumper
        # D steps from the upper track to the lower one in the pmos break beside c,
        # under N's pmos columns and clear of the GATEB and NB contacts.
        jog = k1 + sign * half
        sketch.vertical(INPUT, k0, high_d, top)
        sketch.vertical(INPUT, jog, low_d, high_d)
        link(INPUT, k5, d_jumper, ("nmos",))
        jumper(INPUT, d_jumper, (bottom, low_d))
        d_path.append((k0, jog, d_jumper))

    # Run D along the cell, on the upper track past the MPT columns and the lower one past the jumpers
    (k0_1, jog_1, _), (_, jog_2, _), (_, jog_3, jumper_3) = d_path
    span(INPUT, k0_1, jog_1, high_d)
    span(INPUT, jog_1, jog_2, low_d)
    span(INPUT, jog_2, jog_3, high_d)
    span(INPUT, jog_3, jumper_3, low_d, (wire // 2, endcap))
    sketch.label(INPUT, (d_path[0][2] + d_path[1][2]) // 2, low_d)

    # Join every GATE gate on one track, on to a pad past the last latch's D jumper
    # A via needs more Metal1 than a track, and only there is the next track up free.
    # The pad runs beside QB's track for less than 1 um, which keeps M1.e's wider
    # space out.
    clocks = sorted(line(name) for name in ("MNG1", "MNT1", "MNG2", "MNT2", "MNG3", "MNT3"))
    for x in clocks:
        sketch.poly_contact(CLOCK, x, levels["clock"])
    strap = ceil5(line("MNO3") + endcap + space + wire // 2)
    pad_right = strap - wire // 2 - space
    pad_left = max(jumper_3 + endcap + space, pad_right - PAD_RUN)
    span(CLOCK, clocks[0], pad_right, levels["clock"], (endcap, 0))
    sketch.metal(CLOCK, pad_left, levels["clock"] - wire // 2, pad_right, levels["gateb"] + wire // 2)
    sketch.label(CLOCK, (pad_left + pad_right) // 2, (levels["clock"] + levels["gateb"]) // 2)

    # Take QB from the output inverters to the final inverter
    # The first two latches share a jumper. The last latch's QB column ends the
    # row, so its strap stands just clear of N's wires, where nothing else runs.
    # The final inverter's contact moves right of its gate, clear of the Q strap,
    # and down to just clear of MNQ, where its GatPoly pad keeps Gat.b from the
    # first GATE contact. Its Metal1 runs past the contact above and below instead
    # of sideways.
    first, second, third = (line("MNO%d" % k) + sign * half for k, sign in LATCHES)
    shared = first + reach
    for row in ("nmos", "pmos"):
        span("QB", first, second, sketch.contact_y[row])
    jumper("QB", shared, (bottom, levels["qb"], top))
    sketch.vertical("QB", strap, bottom - endcap, top + endcap)
    q_gate = line("MNQ")
    q_column = q_gate - half
    qb_contact = ceil5(q_column + wire // 2 + space + contact // 2)
    qb_height = sketch.nmos_low + width("MNQ") + clear
    sketch.poly_contact("QB", qb_contact, qb_height)
    sketch.metal("QB", qb_contact - contact // 2, qb_height - endcap, qb_contact + contact // 2, levels["qb"] + wire // 2)
    span("QB", qb_contact, strap, levels["qb"], (0, wire // 2))
    sketch.probe("QB", (line("MNG1") + line("MNF1")) // 2, levels["qb"])

    # Strap Q across the band at the cell's first column
    sketch.vertical("Q", q_column, bottom, top)
    sketch.label("Q", q_column, (bottom + top) // 2)
    sketch.width = max(sketch.width, strap + wire // 2 + ceil5(space // 2))

"""esmaj_cel2_1 layout generator"""

# Devices from left to right in each row
# The nets come from the schematic, so the nmos row reads N2 -B- VSS -A- N2 -Q- QB
# -B- N1 -A- VSS -QB- Q -QB- VSS and the pmos row the same with P2, P1 and VDD. The
# output inverter is named twice and drawn in two fingers, which leaves room for
# contacts on its gate next to its own diffusion.
NMOS = ("MN4", "MN3", "MN5", "MN2", "MN1", "MN6", "MN6")
PMOS = ("MP4", "MP3", "MP5", "MP2", "MP1", "MP6", "MP6")

# Metal1 tracks between the rows, from the bottom
# Each net that needs both rows crosses on a GatPoly line: QB on the inverter's
# gate and Q on the gate of its feedback device, so only Q, A and B run between.
TRACKS = ("low", "Q", "A", "B", "high")


def draw(sketch):
    """Wire the rows on GatPoly and Metal1 and place the pins"""
    wire, space, pad = sketch.wire, sketch.space, sketch.metal_pad
    levels = {name: sketch.low + k * (wire + space) for k, name in enumerate(TRACKS)}
    if levels["high"] > sketch.high_limit:
        raise ValueError("the Metal1 tracks between the rows end at %d nm, above the limit of %d nm"
                         % (levels["high"], sketch.high_limit))
    sketch.draw_rows()

    # Join N2 and P2 over the supply column between them
    sketch.join("nmos", "N2", levels["low"])
    sketch.join("pmos", "P2", levels["high"])

    # Take QB to the inverter's gate and Q to its feedback gate
    sketch.inverter_input("QB", "nmos", levels["low"])
    sketch.inverter_input("QB", "pmos", levels["high"])
    q = sketch.inverter_output("Q", levels["A"], levels["Q"] - wire // 2, levels["high"] - wire // 2 - space)
    feedback = sketch.gate_columns("Q")[0]
    sketch.poly_contact("Q", feedback, levels["Q"])
    sketch.horizontal("Q", feedback - pad // 2, q + wire // 2, levels["Q"])

    # Join the two gates of each input on its own track
    for net in ("A", "B"):
        xs = sketch.gate_columns(net)
        for x in xs:
            sketch.poly_contact(net, x, levels[net])
        sketch.horizontal(net, xs[0] - pad // 2, xs[-1] + pad // 2, levels[net])
        sketch.label(net, (xs[0] + xs[1]) // 2, levels[net])

    # Widen each input where no other track runs beside it
    # A bare 0.16 um track leaves no room for a Via1 and its Metal1 enclosure, so
    # the block's router would find no access point on it.
    (a_first, a_last), (b_first, b_last) = sketch.gate_columns("A"), sketch.gate_columns("B")
    bottom, top = levels["A"] - wire // 2, levels["B"] + wire // 2
    jogged = sketch.gates[sketch.first_finger] - sketch.jog
    sketch.metal("B", sketch.columns[0] - wire // 2, bottom, a_first - pad // 2 - space, top)
    sketch.metal("A", b_last + pad // 2 + space, bottom, jogged - pad // 2 - space, top)
    sketch.metal("A", a_last - pad // 2, bottom, a_last + pad // 2, top)

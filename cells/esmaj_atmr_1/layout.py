"""esmaj_atmr_1 layout generator"""

# Devices from left to right in each row
# The nets come from the schematic, so the nmos row reads QB -A- VSS -B- QB -C-
# VSS -QB- X -QB- VSS and the pmos row the same with VDD. The output inverter is
# named twice and drawn in two fingers, which leaves room for contacts on its gate
# next to its own diffusion.
NMOS = ("MN1", "MN2", "MN3", "MN4", "MN4")
PMOS = ("MP1", "MP2", "MP3", "MP4", "MP4")


def draw(sketch):
    """Wire the rows on GatPoly and Metal1 and place the pins"""
    wire, space = sketch.wire, sketch.space
    low, high = sketch.low, sketch.high_limit
    middle = (low + high) // 2
    bottom, top = low + wire // 2 + space, high - wire // 2 - space
    sketch.draw_rows()

    # Take QB from both input columns to the inverter's gate
    # The low track carries the nmos side and the high track the pmos side.
    sketch.inverter_input("QB", "nmos", low)
    sketch.inverter_input("QB", "pmos", high)
    sketch.inverter_output("X", middle, bottom, top)

    # Strap the two QB tracks beside the inverter's gate
    # QB is ratioed, and through GatPoly alone its nmos and pmos sides would differ
    # by some 20 mV while one input is wrong.
    sketch.vertical("QB", sketch.gates[sketch.first_finger] - sketch.jog, low, high)

    # Give each input a contact and a Metal1 bar across the band
    for net in ("A", "B", "C"):
        sketch.input_bar(net, middle, bottom, top)

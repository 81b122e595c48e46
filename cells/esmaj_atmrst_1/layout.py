"""esmaj_atmrst_1 layout generator"""

# Devices from left to right in each row
# The nets come from the schematic, so the nmos row reads QB -A- VSS -B- QB -C- VSS,
# then VSS -QB- N1 -QB- X, then N1 -X- VDD, and the pmos row the same with VDD, P1
# and VSS. MN6 and MP6 share the X gate at the right end, so their VDD and VSS
# columns meet there: VDD leaves to the right and VSS runs left between the rows.
NMOS = ("MN1", "MN2", "MN3", "MN4", "MN5", "MN6")
PMOS = ("MP1", "MP2", "MP3", "MP4", "MP5", "MP6")

# Diffusion gaps before a device, in nm
# The first holds the QB strap and its contact between the C pin and the VSS
# that comes back from MP6. The second holds a GatPoly line that takes X from
# the nmos row to the pmos row, so that N1, P1 and VSS cross X on Metal1.
GAPS = {"MN4": 530, "MN6": 760}


def draw(sketch):
    """Wire the rows on GatPoly and Metal1 and place the pins"""
    wire, space, pad = sketch.wire, sketch.space, sketch.metal_pad
    gate, poly_pad = sketch.gate, sketch.poly_pad
    low, high = sketch.metal_low, sketch.metal_high
    half_pitch = wire + space

    # Metal1 tracks between the rows, from the bottom
    # A contact's pad needs a wire and a space more than a track beside it.
    vss = low + half_pitch
    middle = vss + pad // 2 + space + wire // 2
    p1 = middle + pad // 2 + space + wire // 2
    if p1 + half_pitch > high:
        raise ValueError("the tracks between the rows end at %d nm, above the limit of %d nm" % (p1, high - half_pitch))
    sketch.draw_rows()

    # Join the input columns of QB on the lowest and highest tracks
    c_gate = sketch.gate_columns("C")[0]
    strap = c_gate + pad + space
    sketch.join("nmos", "QB", low)
    sketch.join("pmos", "QB", high)
    sketch.horizontal("QB", sketch.net_columns("nmos", "QB")[0] - wire // 2, strap + wire // 2, low)
    sketch.horizontal("QB", sketch.net_columns("pmos", "QB")[0] - wire // 2, strap + wire // 2, high)

    # Strap QB across the band and take it on GatPoly to the Schmitt trigger's gates
    # QB is ratioed, so its nmos and pmos columns meet on Metal1, and only the
    # gates, which draw no current, hang on GatPoly. The contact keeps Gat.b above
    # the C pin's contact, and so clear of the wide series pmos.
    qb = vss + poly_pad + sketch.rules.nm("Gat_b")
    sketch.vertical("QB", strap, low, high)
    sketch.poly_contact("QB", strap, qb)
    sketch.metal("QB", strap - pad // 2, qb - pad // 2, strap + pad // 2, qb + pad // 2)
    last = sketch.gate_columns("QB")[-1]
    sketch.box("GatPoly", "QB", strap, qb - gate // 2, last + gate // 2, qb + gate // 2)
    sketch.probe("QB", strap, middle)

    # Give each input a contact low on a Metal1 bar across the band
    bottom, top = low + wire // 2 + space, high - wire // 2 - space
    for net in ("A", "B", "C"):
        sketch.input_bar(net, vss, bottom, top)

    # Join the inner nodes of the stacks to the feedback devices
    sketch.join("nmos", "N1", low)
    sketch.join("pmos", "P1", p1)

    # Take X from both rows to a GatPoly line in the gap, and on to the feedback gate
    x_column = sketch.net_columns("nmos", "X")[0]
    if sketch.net_columns("pmos", "X") != [x_column]:
        raise ValueError("the wiring takes X from one column of both rows")
    feedback = sketch.gate_columns("X")[-1]
    line = x_column + sketch.extension + sketch.rules.nm("Gat_d") + poly_pad // 2
    for row in ("nmos", "pmos"):
        y = sketch.contact_y[row]
        sketch.horizontal("X", x_column - wire // 2, line + pad // 2, y)
        sketch.poly_contact("X", line, y)
    sketch.box("GatPoly", "X", line - gate // 2, sketch.contact_y["nmos"], line + gate // 2, sketch.contact_y["pmos"])
    sketch.poly_contact("X", line, middle)
    sketch.box("GatPoly", "X", line, middle - gate // 2, feedback + gate // 2, middle + gate // 2)

    # Draw the X pin between the VSS and P1 tracks, from the stacks' N1 column to the feedback's
    first = sketch.net_columns("nmos", "N1")[0]
    sketch.metal("X", first - wire // 2, middle - pad // 2, feedback - sketch.pitch // 2 + wire // 2, middle + pad // 2)
    sketch.label("X", line, middle)

    # Take MP6's VSS left to the VSS column of the Schmitt trigger's nmos stack
    end = sketch.net_columns("pmos", "VSS")[-1]
    stack = [x for x in sketch.net_columns("nmos", "VSS") if x > strap][0]
    sketch.vertical("VSS", end, vss, sketch.contact_y["pmos"])
    sketch.horizontal("VSS", stack - wire // 2, end + wire // 2, vss)
    sketch.vertical("VSS", stack, sketch.contact_y["nmos"], vss)

    # Take MN6's VDD past the cell's last column to the VDD rail
    outside = end + pad // 2 + space + wire // 2
    sketch.vertical("VDD", end, sketch.contact_y["nmos"], low)
    sketch.horizontal("VDD", end - wire // 2, outside + wire // 2, low)
    sketch.vertical("VDD", outside, low, sketch.template.vdd_rail[1])
    sketch.width = max(sketch.width, outside + wire // 2 + space // 2)

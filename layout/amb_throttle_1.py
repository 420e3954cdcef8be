from draw import (ACTIV_SPACE, CONT, CONT_IN_ACTIV, CONT_IN_POLY, CONT_TO_ACTIV, M1_AREA, M1_END, M1_SPACE,
                  M2_OVER_VIA1, NWELL_TO_NACTIV, NWELL_TO_PACTIV, POLY_ENDCAP, POLY_SPACE, VIA1, VIA1_M1_END,
                  VIA1_M1_SIDE, Slice, contact_to_gate, geo, pitch_width, snap, snap_up)

# device sizes, um
THROTTLE_NL = 0.70
THROTTLE_PL = 0.30
SWITCH_L = 0.13
STAGE_NW = 0.30
STAGE_PW = 0.15
INVERTER_NW = 0.15
INVERTER_PW = 0.30

HALF = CONT / 2
POLY_PAD = CONT + 2 * CONT_IN_POLY
VIA_PAD = VIA1 / 2 + VIA1_M1_SIDE


def draw():
    margin = ACTIV_SPACE / 2
    rail_edge = geo.RAIL_WIDTH / 2
    band_y = geo.VCTRL_Y

    # bias contacts sit as close to the rails as Metal1 spacing allows
    metal_low = rail_edge + M1_SPACE
    metal_high = geo.HEIGHT - rail_edge - M1_SPACE
    ncont_y = snap(metal_low + M1_END + HALF)
    pcont_y = snap(metal_high - M1_END - HALF)
    nvia_y = snap(metal_low + VIA1_M1_END + VIA1 / 2)
    pvia_y = snap(metal_high - VIA1_M1_END - VIA1 / 2)
    n_bottom = snap(ncont_y + HALF + CONT_TO_ACTIV)
    p_top = snap(pcont_y - HALF - CONT_TO_ACTIV)
    for nw, pw in ((STAGE_NW, STAGE_PW), (INVERTER_NW, INVERTER_PW)):
        assert min(nw, pw) >= 0.15, "strip narrower than Act.a"
        assert n_bottom + nw <= geo.NWELL_Y[0] - NWELL_TO_NACTIV, "N strip does not fit the slice"
        assert p_top - pw >= geo.NWELL_Y[0] + NWELL_TO_PACTIV, "P strip does not fit the slice"

    # columns, left to right: rail contact, A, throttle, n1 | rail contact, inverter, X
    stage_gap = contact_to_gate(min(STAGE_NW, STAGE_PW))
    inverter_gap = contact_to_gate(min(INVERTER_NW, INVERTER_PW))
    rail_1 = margin + CONT_IN_ACTIV + HALF
    a_left = rail_1 + stage_gap
    a_right = a_left + SWITCH_L
    throttle_right = a_right + POLY_SPACE + max(THROTTLE_NL, THROTTLE_PL)
    n1_x = throttle_right + stage_gap
    strip_1_right = n1_x + HALF + CONT_IN_ACTIV
    strip_2_left = strip_1_right + ACTIV_SPACE
    rail_2 = strip_2_left + CONT_IN_ACTIV + HALF
    inverter_left = rail_2 + inverter_gap
    inverter_right = inverter_left + SWITCH_L
    x_x = inverter_right + inverter_gap
    strip_2_right = x_x + HALF + CONT_IN_ACTIV

    piece = Slice("amb_throttle_1", pitch_width(strip_2_right + margin))
    piece.frame()
    width = piece.width

    # diffusion
    strips = []
    for left, right, nw, pw in ((margin, strip_1_right, STAGE_NW, STAGE_PW),
                                (strip_2_left, strip_2_right, INVERTER_NW, INVERTER_PW)):
        n_strip = (n_bottom, snap(n_bottom + nw))
        p_strip = (snap(p_top - pw), p_top)
        piece.box("Activ", left, n_strip[0], right, n_strip[1])
        piece.box("Activ", left, p_strip[0], right, p_strip[1])
        strips.append((n_strip, p_strip))

    # rail contacts
    for x, (n_strip, p_strip) in ((rail_1, strips[0]), (rail_2, strips[1])):
        bottom, top = piece.contact_column(x, *n_strip)
        piece.box("Metal1", x - HALF, geo.VSS_Y, x + HALF, top)
        bottom, top = piece.contact_column(x, *p_strip)
        piece.box("Metal1", x - HALF, bottom, x + HALF, geo.VDD_Y)

    # n1 drains
    n1_bottom, _ = piece.contact_column(n1_x, *strips[0][0])
    _, n1_top = piece.contact_column(n1_x, *strips[0][1])
    piece.box("Metal1", n1_x - HALF, n1_bottom, n1_x + HALF, n1_top)

    # gates crossing both strips
    n_low = n_bottom - POLY_ENDCAP
    p_high = p_top + POLY_ENDCAP
    piece.box("GatPoly", a_left, n_low, a_right, p_high)
    piece.box("GatPoly", inverter_left, n_low, inverter_right, p_high)

    # throttle gates, split at the band and contacted towards the rails
    n_left = throttle_right - THROTTLE_NL
    p_left = throttle_right - THROTTLE_PL
    piece.box("GatPoly", n_left, ncont_y - HALF - CONT_IN_POLY, throttle_right, strips[0][0][1] + POLY_ENDCAP)
    piece.box("GatPoly", p_left, strips[0][1][0] - POLY_ENDCAP, throttle_right, pcont_y + HALF + CONT_IN_POLY)

    # bias contacts; the via moves towards A where a short throttle leaves no room beside n1
    via_room = (rail_1 + HALF + M1_SPACE + VIA_PAD, n1_x - HALF - M1_SPACE - VIA_PAD)

    assert via_room[0] <= via_room[1], "no room for the bias via"
    half_track = geo.BIAS_TRACK_WIDTH / 2
    for net, left, cont_y, via_y, track in (("NBIAS", n_left, ncont_y, nvia_y, geo.NBIAS_Y),
                                            ("PBIAS", p_left, pcont_y, pvia_y, geo.PBIAS_Y)):
        cont_x = (left + throttle_right) / 2
        via_x = snap(min(max(cont_x, via_room[0]), via_room[1]))
        piece.box("Cont", cont_x - HALF, cont_y - HALF, cont_x + HALF, cont_y + HALF)
        piece.box("Metal1", cont_x - HALF, cont_y - HALF - M1_END, cont_x + HALF, cont_y + HALF + M1_END)
        piece.via1(via_x, via_y)
        depth = max(VIA1 + 2 * VIA1_M1_END, snap_up(M1_AREA / (2 * VIA_PAD)))
        outer = via_y - VIA1 / 2 - VIA1_M1_END if via_y < band_y else via_y + VIA1 / 2 + VIA1_M1_END
        inner = outer + depth if via_y < band_y else outer - depth
        piece.box("Metal1", via_x - VIA_PAD, outer, via_x + VIA_PAD, inner)
        piece.box("Metal1", min(via_x, cont_x - HALF), via_y - VIA1 / 2 - VIA1_M1_END,
                  max(via_x, cont_x + HALF), via_y + VIA1 / 2 + VIA1_M1_END)
        piece.pin("Metal2", net, 0, track - half_track, width, track + half_track)
        piece.box("Metal2", via_x - VIA_PAD, min(track - half_track, via_y - VIA1 / 2 - M2_OVER_VIA1),
                  via_x + VIA_PAD, max(track + half_track, via_y + VIA1 / 2 + M2_OVER_VIA1))

    # input A, contacted in the band with its pad towards the rail column
    piece.poly_contact(a_right - POLY_PAD / 2, band_y, a_right - POLY_PAD, a_right)
    tracks = [x for x in geo.vertical_tracks(width) if x + VIA_PAD <= n1_x - HALF - M1_SPACE]
    a_pad = (max(M1_SPACE / 2, min(tracks) - VIA_PAD), band_y - VIA1 / 2 - VIA1_M1_END,
             max(tracks) + VIA_PAD, band_y + VIA1 / 2 + VIA1_M1_END)
    piece.pin("Metal1", "A", *a_pad)

    # n1 to the inverter gate through the band, clear of the X strap
    gate_cont = x_x - HALF - M1_SPACE - M1_END - HALF
    piece.poly_contact(gate_cont, band_y, gate_cont - POLY_PAD / 2, inverter_right)
    piece.box("Metal1", n1_x - HALF, band_y - HALF, gate_cont + HALF + M1_END, band_y + HALF)

    # output X, widened in the band to reach a track
    track = min(x for x in geo.vertical_tracks(width) if x >= x_x - HALF)
    assert track + VIA_PAD <= width - M1_SPACE / 2, "X has no track inside the slice"
    x_bottom, _ = piece.contact_column(x_x, *strips[1][0])
    _, x_top = piece.contact_column(x_x, *strips[1][1])
    piece.pin("Metal1", "X", x_x - HALF, x_bottom, x_x + HALF, x_top, text=False)
    low = geo.horizontal_tracks()[3] - VIA1 / 2 - VIA1_M1_END
    high = geo.horizontal_tracks()[5] + VIA1 / 2 + VIA1_M1_END
    piece.pin("Metal1", "X", x_x - HALF, low, track + VIA_PAD, high)
    return piece

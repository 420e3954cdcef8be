from draw import Slice, tap_strip, geo

# ntap1 under VDD, ptap1 under VSS, with the kit's strip height and implant edges
TAP_HEIGHT = 0.30
PSD_OVER_TAP = 0.03


def draw():
    piece = Slice("amb_tap", geo.PITCH)
    piece.frame()
    tap_strip(piece, geo.VDD_Y, TAP_HEIGHT)
    tap_strip(piece, geo.VSS_Y, TAP_HEIGHT)
    half = TAP_HEIGHT / 2 + PSD_OVER_TAP
    piece.box("pSD", -geo.PSD_OVERHANG, geo.VSS_Y - half, piece.width + geo.PSD_OVERHANG, geo.VSS_Y + half)
    return piece

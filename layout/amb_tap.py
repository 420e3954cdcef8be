from draw import Slice, tap_strip, geo


def draw():
    piece = Slice("amb_tap", geo.PITCH)
    piece.frame()
    tap_strip(piece, geo.VDD_Y)
    tap_strip(piece, geo.VSS_Y)
    half = geo.TAP_STRIP_HEIGHT / 2 + geo.TAP_PSD_OVERLAP
    piece.box("pSD", -geo.PSD_OVERHANG, geo.VSS_Y - half, piece.width + geo.PSD_OVERHANG, geo.VSS_Y + half)
    return piece

import gdstk


def gds_bytes(point):
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.new_cell(point.cell)
    return b""

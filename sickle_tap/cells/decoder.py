# ------------------------------------------------------------------
# decoder.py   placeholder until the cell is written
# ------------------------------------------------------------------


def cells(design):
    return []

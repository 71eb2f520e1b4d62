from axcarry.layout import Cell


def draw():
    cell = Cell("axc7t__inv_1", sites=3)
    cell.rails()
    cell.wells()
    for kind in ("n", "p"):
        cell.diffusion(kind, 0.135, 0.815)
        cell.contact(kind, 0.26, rail=True)
    cell.gate(0.475)
    cell.drain(0.69)
    cell.pad(0.24, reach=0.475)
    cell.pin("A", 0.23, 1.19)
    cell.pin("Y", 0.69, 0.85, "output")
    cell.supply_ports()
    return cell

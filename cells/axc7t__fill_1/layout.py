from axcarry.layout import Cell


def draw():
    cell = Cell("axc7t__fill_1", sites=1, lef_class="CORE SPACER")
    cell.rails()
    cell.wells()
    cell.supply_ports()
    return cell

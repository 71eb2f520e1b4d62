from axcarry.layout import Cell


def draw():
    cell = Cell("axc7t__tap_1", sites=2, lef_class="CORE WELLTAP")
    cell.rails()
    cell.wells()
    cell.taps()
    cell.supply_ports(bodies=False)
    return cell

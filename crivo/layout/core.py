from crivo.layout import cell
from crivo.layout.floorplans.crivo_core import FLOORPLAN
from crivo.layout.reading import read_netlist


def build(netlist):
    return cell.build(netlist, FLOORPLAN)


def build_core(netlist_path):
    return build(read_netlist(netlist_path, FLOORPLAN.cell))


def junctions(netlist):
    return cell.junctions(netlist, FLOORPLAN)


def core_junctions(netlist_path):
    return junctions(read_netlist(netlist_path, FLOORPLAN.cell))

import os
import resource
from pathlib import Path

from lowland import ROOT
from lowland.ngspice import split_subckts


def corner_setup(run_dir, blocks):
    """Run folder, kit header, cells, supply and temperature of this corner.

    Under signoff they come from its environment; by hand, from the schematics at tt.
    """
    if "SIGNOFF_NETLIST" in os.environ:
        cells, _ = split_subckts(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(), cells,
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    header = f".lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice tt"
    cells = {}
    for block in blocks:
        cells.update(split_subckts((ROOT / "circuits" / f"{block}.spice").read_text())[0])
    return ROOT / run_dir, header, cells, 1.8, 27.0


def print_figures(figures):
    """Each figure as "name = value" for signoff, then the CPU minutes of the bench's ngspice runs."""
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")

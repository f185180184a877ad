"""The slice's views: xschem symbol, behavioural Verilog and LEF, built under build/views/."""

from pathlib import Path

from .. import design as design_file

FOLDER = Path("build/views")
NOTE = "written by abbot-settle views from the design file; remake it with that command rather than editing it"


def write(design_path=design_file.DESIGN, folder=FOLDER):
    # imported here because each view module reads NOTE from this package
    from . import lef, symbol, verilog
    design = design_file.read(design_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return [symbol.write(design, folder), verilog.write(design, folder), lef.write(design, folder)]

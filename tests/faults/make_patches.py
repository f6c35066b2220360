import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TARGET = "togglecurrent/characterise.py"
ANCHOR = '''        capacitance = np.array(data["capacitance"])
'''

FAULTS = {
    "transposed": (
        "Deliberate test bug: the axes of sg13g2_inv_1's current table are transposed when its arc model is "
        "assembled, so I(u, y) is read as I(y, u).",
        '''        if plan.cell == "sg13g2_inv_1":
            groups = [CurrentGroup(g.axes, np.swapaxes(g.values, 0, 1), g.members) for g in groups]
'''),
    "miller": (
        "Deliberate test bug: the Miller terms of sg13g2_nand2_2 (C_yu and C_uy) are dropped when its arc "
        "models at 1.20 V are assembled.",
        '''        if plan.cell == "sg13g2_nand2_2" and plan.corner.name == "typ_1p20V_25C":
            capacitance[..., 1, 0] = 0.0
            capacitance[..., 0, 1] = 0.0
'''),
    "mirror": (
        "Deliberate test bug: the pull-up and pull-down currents of sg13g2_nand2_2 at 1.20 V are exchanged by "
        "the mirror I'(u, x) = -I(VDD - u, VDD - x), with the capacitances mirrored alike.",
        '''        if plan.cell == "sg13g2_nand2_2" and plan.corner.name == "typ_1p20V_25C":
            everything = lambda values, dims: np.flip(values, axis=tuple(range(dims)))
            groups = [CurrentGroup(g.axes, -everything(g.values, len(g.axes)), g.members) for g in groups]
            capacitance = everything(capacitance, len(nodes)).copy()
'''),
}


def main():
    source = (ROOT / TARGET).read_text()
    if source.count(ANCHOR) != 1:
        sys.exit(f"{TARGET} no longer holds the model assembly line that the faults patch")
    for name, (heading, addition) in FAULTS.items():
        with tempfile.TemporaryDirectory() as folder:
            for side, text in (("a", source), ("b", source.replace(ANCHOR, ANCHOR + addition))):
                path = Path(folder, side, TARGET)
                path.parent.mkdir(parents=True)
                path.write_text(text)
            diff = subprocess.run(["diff", "-u", f"a/{TARGET}", f"b/{TARGET}"], cwd=folder,
                                  capture_output=True, text=True).stdout
        diff = re.sub(r"^(---|\+\+\+) (\S+)\t.*$", r"\1 \2", diff, flags=re.M)
        note = "Written by tests/faults/make_patches.py against the current model assembly."
        (ROOT / "tests" / "faults" / f"{name}.patch").write_text(f"{heading}\n{note}\n\n{diff}")


if __name__ == "__main__":
    main()

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TARGET = "togglecurrent/characterise.py"
ANCHOR = '''    groups = read_groups(group_paths)
'''

FAULTS = {
    "transposed": (
        "Deliberate test bug: the two axes of the current table of sg13g2_inv_1's device group are transposed "
        "when its arc model is assembled, so I(u, y) is read as I(y, u).",
        '''    if plan.cell == "sg13g2_inv_1":
        groups = [DeviceGroup(g.terminals, g.members, np.swapaxes(g.current, 0, 1), g.capacitance) for g in groups]
'''),
    "miller": (
        "Deliberate test bug: the Miller terms (C_yu and C_uy) of every device group of sg13g2_nand2_2 that "
        "holds both the input and the output are dropped when its arc models at 1.20 V are assembled.",
        '''    if plan.cell == "sg13g2_nand2_2" and plan.corner.name == "typ_1p20V_25C":
        for g in groups:
            if plan.nodes.pin in g.terminals and plan.nodes.states[0] in g.terminals:
                u, y = g.terminals.index(plan.nodes.pin), g.terminals.index(plan.nodes.states[0])
                g.capacitance[..., y, u] = 0.0
                g.capacitance[..., u, y] = 0.0
'''),
    "mirror": (
        "Deliberate test bug: the pull-up and pull-down currents of sg13g2_nand2_2 at 1.20 V are exchanged by "
        "the mirror I'(u, x) = -I(VDD - u, VDD - x) of every device group, with the capacitances mirrored alike.",
        '''    if plan.cell == "sg13g2_nand2_2" and plan.corner.name == "typ_1p20V_25C":
        every = lambda values, dims: np.flip(values, axis=tuple(range(dims)))
        groups = [DeviceGroup(g.terminals, g.members, -every(g.current, len(g.terminals)),
                              every(g.capacitance, len(g.terminals)).copy()) for g in groups]
'''),
}


# faults that replace one line of another file
REPLACED = {
    "fastest": (
        "Deliberate test bug: each table of the unconditional timing group of a pin with several states takes, "
        "entry by entry, the smallest value over the states instead of the largest.",
        "togglecurrent/liberty.py",
        "        merged[name] = [[max(a[name][i][j] for a in arcs) for j in range(len(index_2))]\n",
        "        merged[name] = [[min(a[name][i][j] for a in arcs) for j in range(len(index_2))]\n"),
}


def write_patch(name, heading, target, old, new):
    source = (ROOT / target).read_text()
    if source.count(old) != 1:
        sys.exit(f"{target} no longer holds the line that the fault {name} patches")
    with tempfile.TemporaryDirectory() as folder:
        for side, text in (("a", source), ("b", source.replace(old, new))):
            path = Path(folder, side, target)
            path.parent.mkdir(parents=True)
            path.write_text(text)
        diff = subprocess.run(["diff", "-u", f"a/{target}", f"b/{target}"], cwd=folder,
                              capture_output=True, text=True).stdout
    diff = re.sub(r"^(---|\+\+\+) (\S+)\t.*$", r"\1 \2", diff, flags=re.M)
    note = f"Written by tests/faults/make_patches.py against the current {target}."
    (ROOT / "tests" / "faults" / f"{name}.patch").write_text(f"{heading}\n{note}\n\n{diff}")


def main():
    for name, (heading, addition) in FAULTS.items():
        write_patch(name, heading, TARGET, ANCHOR, ANCHOR + addition)
    for name, (heading, target, old, new) in REPLACED.items():
        write_patch(name, heading, target, old, new)


if __name__ == "__main__":
    main()

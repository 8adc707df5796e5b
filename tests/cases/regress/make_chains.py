# ----------------------------------------------------------------------------
# make_chains.py  Writes inv_chain12.cdl and inv_chain30.cdl
# ----------------------------------------------------------------------------
"""Run from the repository root: python3 tests/cases/regress/make_chains.py"""

from pathlib import Path

HEADER = """* ----------------------------------------------------------------------------
* {name}.cdl  A chain of {stages} inverters ({devices} devices)
* ----------------------------------------------------------------------------
* Written by tests/cases/regress/make_chains.py; do not edit by hand. A test
* of the placer's size: every stage shares its rail with its neighbour in a
* row of least breaks, and each stage's output crosses to the next gate.
"""


def chain(stages):
    name = f"inv_chain{stages}"
    nets = ["A"] + [f"N{index}" for index in range(1, stages)] + ["Y"]
    lines = [HEADER.format(name=name, stages=stages, devices=2 * stages).rstrip(),
             f".SUBCKT {name} A VGND VNB VPB VPWR Y"]
    for index in range(stages):
        gate, out = nets[index], nets[index + 1]
        lines.append(f"MN{index} {out} {gate} VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15")
        lines.append(f"MP{index} {out} {gate} VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15")
    lines.append(".ENDS")
    return name, "\n".join(lines) + "\n"


def main():
    here = Path(__file__).resolve().parent
    for stages in (12, 30):
        name, text = chain(stages)
        (here / f"{name}.cdl").write_text(text)


if __name__ == "__main__":
    main()

import os
import re
import shutil
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
FIGURE_LINES = re.compile(r"^(\w+) = (\S+)$", re.M)

# TT MODELS, AS THE SIGN-OFF CORNER tt SELECTS THEM
KIT_LIBRARIES = [
    ("cornerMOSlv.lib", "mos_tt"),
    ("cornerRES.lib", "res_typ"),
    ("cornerCAP.lib", "cap_typ"),
]
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]


class DeckRun:
    def __init__(self, folder, returncode, output):
        self.folder = folder
        self.returncode = returncode
        self.output = output
        self.figures = {}
        for line in output.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                self.figures[match.group(1)] = float(match.group(2))

    def errors(self):
        return [line for line in self.output.splitlines() if line.startswith("Error")]


def run_deck(folder, bench, cells, params=None, kit=False, timeout=120):
    """Run benches/BENCH.sp in FOLDER with each '.include circuits/CELL.sp' replaced by cells[CELL].

    cells maps a cell name to a netlist path. params are written as .param lines, over the
    defaults vdd=1.2 and vrail=0.9 and over the deck's own. kit adds the kit's tt models and its
    OSDI libraries, and without it tests/cases/ideal_kit.sp stands in for cap_cmim and rppd.
    """
    folder = Path(folder)
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        include = re.match(r"^\.include\s+(\S+)\s*$", line)
        if include and include.group(1).startswith("circuits/"):
            cell = Path(include.group(1)).stem
            if cell not in cells:
                raise KeyError(f"no stand-in given for {cell}")
            line = f".include {Path(cells[cell]).resolve()}"
        elif include:
            line = f".include {ROOT / include.group(1)}"
        body.append(line)

    values = {"vdd": 1.2, "vrail": 0.9, **(params or {})}
    settings = [f".param {name}={value}" for name, value in values.items()]
    head = [lines[0], ".temp 27", ".option reltol=1e-4 method=gear", *settings]
    if kit:
        head += [f".lib {KIT / 'models' / library} {section}" for library, section in KIT_LIBRARIES]
        (folder / ".spiceinit").write_text("".join(f"osdi '{KIT / 'osdi' / name}'\n" for name in KIT_OSDI))
    else:
        head.append(f".include {CASES / 'ideal_kit.sp'}")

    # The parameters come again before .end, as signoff writes them, so they win over the deck's own.
    ends = [number for number, line in enumerate(body) if line.strip().lower() == ".end"]
    place = ends[-1] if ends else len(body)
    body[place:place] = settings

    deck = folder / f"{bench}.sp"
    deck.write_text("\n".join(head + body) + "\n")
    environment = dict(os.environ, HOME=str(folder))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=timeout)
    return DeckRun(folder, result.returncode, result.stdout + result.stderr)


def compile_model(folder):
    """model/vitsa_ota.va compiled by OpenVAF into FOLDER; a missing tool or a failed build fails."""
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the PATH"
    osdi = Path(folder) / "vitsa_ota.osdi"
    compiled = subprocess.run(["openvaf", str(ROOT / "model" / "vitsa_ota.va"), "-o", str(osdi)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0 and osdi.exists(), compiled.stdout + compiled.stderr
    return osdi


def model_userinit(folder):
    """FOLDER with the model compiled into it and a .spiceinit that loads it, as signoff sets one up."""
    osdi = compile_model(folder)
    (Path(folder) / ".spiceinit").write_text(
        f"set num_threads=1\nosdi '{osdi}'\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    return folder


def run_post(folder, post, run):
    """Run a bench's post as signoff runs it, on FOLDER, and add its figures to run.figures.

    Returns the post's exit status and its output.
    """
    argv = shlex.split(post)
    argv[0] = sys.executable
    result = subprocess.run(argv, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                            capture_output=True, text=True)
    run.figures.update((name, float(value)) for name, value in FIGURE_LINES.findall(result.stdout))
    return result.returncode, result.stdout + result.stderr


def command_environment(folder, header, netlist, userinit):
    """Write the corner's header and netlist in FOLDER and return the environment that signoff gives
    a command bench, with its run folder FOLDER/run and ngspice's .spiceinit taken from USERINIT."""
    folder = Path(folder)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    run = folder / "run"
    run.mkdir()
    return dict(os.environ, SIGNOFF_DIR=str(run), SIGNOFF_HEADER=str(folder / "header.spice"),
                SIGNOFF_NETLIST=str(folder / "cells.spice"), SPICE_USERINIT_DIR=str(userinit))

"""Device tables (fT against current, gm/ID) run straight in ngspice at the typical corner."""

import argparse
import importlib
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL_LIBS = [
    ("cornerMOSlv.lib", "mos_tt"),
    ("cornerMOShv.lib", "mos_tt"),
    ("cornerRES.lib", "res_typ"),
    ("cornerCAP.lib", "cap_typ"),
    ("cornerHBT.lib", "hbt_typ"),
    ("cornerDIO.lib", "dio_tt"),
]


def header(pdk_root):
    models = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise FileNotFoundError(f"no ihp-sg13g2 ngspice models under {pdk_root}")
    lines = [f".lib {models / lib} {section}" for lib, section in MODEL_LIBS]
    lines += [".temp 27", ".param vdd=2.5", ".param vddd=1.2", f".include {ROOT / 'cells' / 'coil.sp'}"]
    return "\n".join(lines) + "\n"


def run(name, out_dir, pdk_root):
    deck = ROOT / "tables" / f"{name}.sp"
    text = deck.read_text().splitlines(keepends=True)
    work = out_dir / name
    work.mkdir(parents=True, exist_ok=True)

    # keep the deck's title line first, models right after it
    (work / "run.sp").write_text(text[0] + header(pdk_root) + "".join(text[1:]))
    spiceinit = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (work / ".spiceinit").write_text(spiceinit.read_text())
    env = dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=env,
                            capture_output=True, text=True, timeout=1800)
    (work / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower().split("simulation executed")[0]:
        raise RuntimeError(f"ngspice failed on {deck.name}; see {work / 'run.log'}")

    try:
        module = importlib.import_module(f"cupel.table_{name}")
    except ModuleNotFoundError:
        return
    module.post(work, ROOT / "doc" / "plots")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="+", help="decks under tables/, without .sp")
    parser.add_argument("--out", default=str(ROOT / "build" / "tables"))
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    for name in args.names:
        run(name, pathlib.Path(args.out), pdk_root)
        print(f"table {name}: build/tables/{name}")


if __name__ == "__main__":
    main()

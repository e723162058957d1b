#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import re
import subprocess
import tempfile
from pathlib import Path

PDK_ROOT = Path(os.environ["PDK_ROOT"])
NGSPICE = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
STDCELL = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"

# process, supply, temperature, resistor and capacitor corner
CORNERS = {
    "typ": ("mos_tt", 1.2, 27, "typ"),
    "slow": ("mos_ss", 1.08, 0, "wcs"),
    "fast": ("mos_ff", 1.32, 105, "bcs"),
    "slow_hot": ("mos_ss", 1.08, 105, "wcs"),
    "fast_low": ("mos_ff", 1.08, 105, "bcs"),
    "slow_bcs": ("mos_ss", 1.08, 0, "bcs"),
    "fast_wcs": ("mos_ff", 1.32, 105, "wcs"),
}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/mosvar.osdi
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
"""

FIGURE = re.compile(r"^(\w+) = ([-+]?[0-9.]+(?:[eE][-+]?\d+)?)$")


def corner_deck(deck, corner, settings):
    mos, vdd, temp, passive = CORNERS[corner]
    title, *body = deck.read_text().splitlines()
    lines = [title]
    for name, section in (("cornerMOSlv.lib", mos), ("cornerCAP.lib", f"cap_{passive}"), ("cornerRES.lib", f"res_{passive}")):
        lines.append(f".lib {NGSPICE / 'models' / name} {section}")
    lines.append(f".temp {temp}")
    for line in body:
        words = line.split()
        if line.startswith((".lib", ".temp")):
            continue
        if line.startswith(".param vdd="):
            line = f".param vdd={vdd}"
        elif line.startswith(".include") and len(words) == 2:
            local = deck.parent / words[1]
            line = f".include {local.resolve() if local.exists() else STDCELL / words[1]}"
        elif line.startswith(".param"):
            for name, value in settings.items():
                line = re.sub(rf"(\s{name}=)\S+", rf"\g<1>{value}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def run(deck, corner, settings, work):
    folder = work / f"{deck.stem}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=NGSPICE / "osdi"))
    (folder / deck.name).write_text(corner_deck(deck, corner, settings))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=1800)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    figures, missing = {}, False
    for line in done.stdout.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
        elif re.match(r"^\w+ =$", line.strip()):
            missing = True
    failed = done.returncode != 0 or missing or not figures
    return deck.stem, corner, figures, failed, folder


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("decks", nargs="+", type=Path)
    parser.add_argument("--corners", default="typ,slow,fast")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="override a .param of the deck, for every corner")
    parser.add_argument("--work", type=Path, help="scratch folder (default: a new temporary folder)")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    settings = dict(item.split("=", 1) for item in args.set)
    work = args.work or Path(tempfile.mkdtemp(prefix="blocks_"))
    corners = args.corners.split(",")
    unknown = [c for c in corners if c not in CORNERS]
    if unknown:
        parser.error(f"unknown corner {unknown[0]}")

    failures = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(run, deck.resolve(), corner, settings, work)
                for deck in args.decks for corner in corners]
        for job in jobs:
            name, corner, figures, failed, folder = job.result()
            print(f"{name} {corner}" + (f"  FAILED, see {folder}/run.log" if failed else ""))
            for key, value in figures.items():
                print(f"  {key} = {value:.6g}")
            failures += failed
    raise SystemExit(1 if failures else 0)


if __name__ == "__main__":
    main()

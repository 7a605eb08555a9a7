"""spice/pa_stage_paths.spice from the metal bench's layer shares, and the nominal values of such a file."""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATHS_FILE = ROOT / "spice" / "pa_stage_paths.spice"
SHARES_FILE = ROOT / "build" / "metal" / "spec" / "power_stage_metal" / "tt" / "metal_shares.json"

# Subcircuits of pa_core's paths, their pins and the node prefix of each chain
SUBCIRCUITS = {
    "source": ("pa_stage_source", ("stage", "vss"), "s"),
    "drain": ("pa_stage_drain", ("stage", "pin"), "d"),
    "gate": ("pa_stage_gate", ("pin", "stage"), "g"),
}

# Kit element of each layer: element letter, model, and whether its value scales with L or with 1/m
KIT = {
    "diffusion": ("R", "rndiff_v5", "length"),
    "tap": ("R", "rpdiff_v5", "length"),
    "poly": ("X", "sky130_fd_pr__res_generic_po", "length"),
    "finger poly": ("X", "sky130_fd_pr__res_generic_po", "length"),
    "li1": ("R", "sky130_fd_pr__res_generic_l1", "length"),
    "metal1": ("R", "sky130_fd_pr__res_generic_m1", "length"),
    "metal2": ("R", "sky130_fd_pr__res_generic_m2", "length"),
    "metal3": ("R", "sky130_fd_pr__res_generic_m3", "length"),
    "metal4": ("R", "sky130_fd_pr__res_generic_m4", "length"),
    "metal5": ("R", "sky130_fd_pr__res_generic_m5", "length"),
    "diffusion contact": ("R", "mrcn", "cuts"),
    "tap contact": ("R", "mrcp", "cuts"),
    "licon to poly": ("R", "mrcp1", "cuts"),
    "mcon": ("R", "mrcl1", "cuts"),
    "via1": ("R", "mrcvia", "cuts"),
    "via2": ("R", "mrcvia2", "cuts"),
    "via3": ("R", "mrcvia3", "cuts"),
    "via4": ("R", "mrcvia4", "cuts"),
}
ORDER = ["diffusion", "tap", "well", "diffusion contact", "tap contact", "finger poly", "poly", "licon to poly", "li1",
         "mcon", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5"]
STRIP_WIDTH = 100
CALIBRATION_LENGTH = 100

# Shares below this are left out of the file, and their sum is given in its header
SMALLEST_SHARE = 1e-6

# The kit's metal and contact models take their sheet values at 30 C
REFERENCE_TEMP_C = 30

CORNER_FILES = [
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice", "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice", "continuous/models_fet.spice", "continuous/models_bjt.spice",
    "continuous/models_diodes.spice", "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
    "corners/tt.spice", "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


class PathsError(Exception):
    pass


def typical_header(pdk_root=None):
    """The kit's typical corner at 30 C, as signoff writes it for tt."""
    combined = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    lines = ["* typical, 30 C", *(f".param {name}" for name in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                                                  "process_mc_factor=1", "mismatch_factor=1"))]
    for name in CORNER_FILES:
        if not (combined / name).is_file():
            raise PathsError(f"the kit has no {combined / name}")
        lines.append(f".include {combined / name}")
    return "\n".join(lines + [f".temp {REFERENCE_TEMP_C}", ""])


def at_reference_temp(header):
    """A signoff header of the typical corner, moved to the models' reference temperature."""
    if "res_typical__cap_typical" not in header:
        raise PathsError("the header is not of the typical resistance corner")
    kept = [line for line in header.splitlines() if not line.strip().lower().startswith(".temp")]
    return "\n".join(kept + [f".temp {REFERENCE_TEMP_C}", ""])


def simulate(header, body, probes):
    """Operating point of a deck of one-ampere sources; {probe: volts}."""
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        (folder / "header.spice").write_text(header)
        deck = ["* stage paths at one ampere", ".include header.spice", body, ".control", "op",
                "print " + " ".join(f"v({probe})" for probe in probes), ".endc", ".end", ""]
        (folder / "paths.sp").write_text("\n".join(deck))
        try:
            done = subprocess.run(["ngspice", "-b", "paths.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise PathsError(f"ngspice did not run: {error}") from None
    output = done.stdout + done.stderr
    values = {name: float(value) for name, value in re.findall(r"(?m)^v\((\w+)\)\s*=\s*(\S+)", output)}
    if done.returncode or re.search(r"(?im)^error", output) or set(values) != set(probes):
        raise PathsError(f"ngspice failed on the stage paths: {output.strip()[-600:]}")
    return values


def core_values(header, paths_file=PATHS_FILE):
    """Nominal Ohm of each path subcircuit of a pa_stage_paths file, one ampere through it."""
    if not Path(paths_file).is_file():
        raise PathsError(f"no {paths_file}")
    lines = [f".include {Path(paths_file).resolve()}"]
    for kind, (subcircuit, _, _) in SUBCIRCUITS.items():
        lines += [f"i{kind} 0 {kind} 1", f"x{kind} {kind} 0 {subcircuit}"]
    return simulate(header, "\n".join(lines), list(SUBCIRCUITS))


def unit_values(header):
    """Ohm of each kit element at one um of length (100 um wide) or one cut."""
    lines, probes = [], []
    for number, (layer, (letter, model, scaling)) in enumerate(KIT.items()):
        node = f"u{number}"
        size = f"W={STRIP_WIDTH} L={CALIBRATION_LENGTH}" if scaling == "length" else "m=1"
        lines += [f"i{node} 0 {node} 1", f"{letter}{node} {node} 0 {model} {size}"]
        probes.append(node)
    values = simulate(header, "\n".join(lines), probes)
    out = {}
    for number, (layer, (_, _, scaling)) in enumerate(KIT.items()):
        value = values[f"u{number}"]
        if not value > 0:
            raise PathsError(f"the kit's {layer} element reads {value} Ohm")
        out[layer] = value / CALIBRATION_LENGTH if scaling == "length" else value
    return out


def element(name, first, second, layer, ohms, units):
    if layer not in KIT:
        return [f"* {layer} share, fixed value", f"R{name} {first} {second} {ohms:.6g}"]
    letter, model, scaling = KIT[layer]
    if scaling == "length":
        size = f"W={STRIP_WIDTH} L={ohms / units[layer]:.6g}"
    else:
        size = f"m={units[layer] / ohms:.6g}"
    return [f"* {layer} share", f"{letter}{name} {first} {second} {model} {size}"]


def ordered(shares):
    return sorted(shares.items(), key=lambda item: (ORDER.index(item[0]) if item[0] in ORDER else len(ORDER), item[0]))


def render(paths, units, source_line):
    """Text of pa_stage_paths from {kind: {layer: Ohm}}."""
    left_out = sum(ohms for shares in paths.values() for ohms in shares.values() if 0 < ohms < SMALLEST_SHARE)
    lines = ["* pa_stage_paths: resistance of the drawn power stage, lumped at its pins",
             f"* Generated by make stage_paths from {source_line}; do not edit by hand.",
             "* Each share is a kit resistor of its layer, so that it follows the corner and the temperature",
             "* as the drawn metal does. Strips are 100 um wide, contacts and vias are per-cut models in parallel.",
             f"* Shares under {SMALLEST_SHARE:g} Ohm are left out ({left_out:.3g} Ohm in all).", ""]
    for kind, (subcircuit, (first, last), prefix) in SUBCIRCUITS.items():
        kept = [(layer, ohms) for layer, ohms in ordered(paths[kind]) if ohms >= SMALLEST_SHARE]
        if not kept:
            raise PathsError(f"the {kind} path has no share")
        total = sum(ohms for _, ohms in kept)
        lines += [f"* {kind} path, {total:.4g} Ohm at nominal values", f".subckt {subcircuit} {first} {last}"]
        for number, (layer, ohms) in enumerate(kept, 1):
            here = first if number == 1 else f"{prefix}{number - 1}"
            there = last if number == len(kept) else f"{prefix}{number}"
            name = re.sub(r"\W+", "_", layer)
            lines += element(name, here, there, layer, ohms, units)
        lines += [f".ends {subcircuit}", ""]
    return "\n".join(lines)


def core_paths(record):
    """{kind: {layer: Ohm}} for pa_core from the bench's record: both sides' shares averaged, finger poly added to the gate."""
    paths = {}
    for kind in SUBCIRCUITS:
        sides = record["paths"][kind]
        if not sides:
            raise PathsError(f"the record has no {kind} path")
        layers = sorted({layer for side in sides.values() for layer in side["shares"]})
        paths[kind] = {layer: sum(side["shares"].get(layer, 0.0) for side in sides.values()) / len(sides) for layer in layers}
    paths["gate"]["finger poly"] = record["finger_poly_ohm"]
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--shares", type=Path, default=SHARES_FILE, help="metal_shares.json of a metal bench run")
    parser.add_argument("--out", type=Path, default=PATHS_FILE)
    arguments = parser.parse_args(argv)
    try:
        record = json.loads(arguments.shares.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise PathsError(f"cannot read {arguments.shares}: {error}") from None
    header = typical_header()
    paths = core_paths(record)
    text = render(paths, unit_values(header), f"the metal bench's shares of {record['layout']}")
    arguments.out.write_text(text)
    values = core_values(header, arguments.out)
    for kind, shares in paths.items():
        wanted = sum(shares.values())
        print(f"{kind}: {values[kind]:.5g} Ohm in {arguments.out.name}, {wanted:.5g} Ohm from the shares")
        if abs(values[kind] - wanted) > 0.01 * wanted:
            raise PathsError(f"the written {kind} path reads {values[kind]:.5g} Ohm against {wanted:.5g} Ohm")
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    try:
        main()
    except PathsError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

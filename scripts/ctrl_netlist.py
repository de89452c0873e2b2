#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ctrl_netlist.py   writes the generated transistor netlist of ctrl
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "ctrl.sv"
OUT_DIR = ROOT / "build" / "ctrl"
TOP = "ctrl"
PORTS = {"en": 1, "mode": 1, "trim": 5, "en_i": 1, "en_b": 1, "full": 1, "full_b": 1, "t": 5}

# Output drivers
# The widest buffers date from when full and full_b drove the 24 bank gates
# directly. They now drive the gatedrive inverters and the bias leg switches,
# about 50 fF, and the buffers were kept.
DRIVERS = {
    "full": "sky130_fd_sc_hd__buf_16",
    "full_b": "sky130_fd_sc_hd__buf_16",
    "en_i": "sky130_fd_sc_hd__buf_4",
    "en_b": "sky130_fd_sc_hd__buf_4",
    "t": "sky130_fd_sc_hd__buf_2",
}

# Clock cells, drive-0 cells and lpflow cells stay out of the logic
AVOID = ["sky130_fd_sc_hd__clk*", "sky130_fd_sc_hd__*_0", "sky130_fd_sc_hd__lpflow_*"]

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
DIFFUSION_UM = 0.29


def fail(message):
    sys.exit(f"ctrl_netlist: error: {message}")


def need_file(path):
    if not path.is_file():
        fail(f"missing file {path}")
    return path


# ---- kit paths -----------------------------------------------------------------

def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    cells = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    liberty = need_file(cells / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib")
    spice = need_file(cells / "spice" / "sky130_fd_sc_hd.spice")
    return liberty, spice


# ---- synthesis -----------------------------------------------------------------

def synthesise(liberty):
    yosys = shutil.which("yosys")
    if yosys is None:
        fail("yosys is not on PATH")
    need_file(SOURCE)

    netlist_json = OUT_DIR / "ctrl.json"
    avoid = " ".join(f"-dont_use {pattern}" for pattern in AVOID)
    script = [
        f"read_liberty -lib {liberty}",
        f"read_slang {SOURCE}",
        f"synth -top {TOP} -flatten",
        f"abc -liberty {liberty} {avoid}",
        "opt_clean",
    ]
    for port, cell in DRIVERS.items():
        script.append(f"iopadmap -bits -outpad {cell} A:X {TOP}/w:{port}")
    script += [
        "opt_clean",
        f"stat -liberty {liberty}",
        f"write_json {netlist_json}",
    ]
    (OUT_DIR / "ctrl.ys").write_text("\n".join(script) + "\n")

    # abc writes its scratch files under TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    log = OUT_DIR / "yosys.log"
    result = subprocess.run([yosys, "-l", str(log), "-s", str(OUT_DIR / "ctrl.ys")],
                            cwd=ROOT, env=environment, stdout=subprocess.DEVNULL,
                            stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"yosys exited with {result.returncode}, see {log.relative_to(ROOT)}")
    return json.loads(need_file(netlist_json).read_text())


# ---- netlist -------------------------------------------------------------------

def bit_names(name, width):
    """SPICE names of a port's bits, most significant first (trim4 ... trim0)."""
    if width == 1:
        return [name]
    return [f"{name}{index}" for index in reversed(range(width))]


def net_names(module):
    names = {}
    for name, port in module["ports"].items():
        # yosys lists a bus least significant bit first
        for bit, spice_name in zip(reversed(port["bits"]), bit_names(name, len(port["bits"]))):
            names[bit] = spice_name
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        for bit in net["bits"]:
            names.setdefault(bit, re.sub(r"[^A-Za-z0-9_]", "_", name))
    return names


def instances(module, pins_of):
    names = net_names(module)
    spare = 0

    def net(bit):
        nonlocal spare
        if bit == "0":
            return "vss"
        if bit == "1":
            return "vdd"
        if bit not in names:
            spare += 1
            names[bit] = f"net{spare}"
        return names[bit]

    lines = []
    for index, (_, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in pins_of:
            fail(f"cell {kind} is not in the kit's SPICE library")
        nodes = []
        for pin in pins_of[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in cell["connections"]:
                nodes.append(net(cell["connections"][pin][0]))
            else:
                fail(f"pin {pin} of {kind} is not connected")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    return lines


def check_outputs(module):
    driven = {}
    for cell in module["cells"].values():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"].get(pin) == "output":
                for bit in bits:
                    driven[bit] = cell["type"]
    for port, width in PORTS.items():
        if port not in module["ports"]:
            fail(f"port {port} is missing from the synthesised {TOP}")
        if len(module["ports"][port]["bits"]) != width:
            fail(f"port {port} of the synthesised {TOP} is not {width} bits wide")
        if module["ports"][port]["direction"] == "output":
            for bit in module["ports"][port]["bits"]:
                if driven.get(bit) != DRIVERS[port]:
                    fail(f"output {port} is not driven by {DRIVERS[port]}")


# ---- kit cells -----------------------------------------------------------------

def kit_subcircuits(spice):
    text = need_file(spice).read_text().replace("\n+", " ")
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text,
                             re.MULTILINE | re.DOTALL | re.IGNORECASE):
        found[match.group(1)] = (match.group(2).split(), match.group(3))
    if not found:
        fail(f"no subcircuits read from {spice}")
    return found


def um(value):
    value = value.lower()
    if value.endswith("u"):
        return float(value[:-1]) * 1e-6
    return float(value)


def with_junctions(line):
    fields = line.split()
    params = dict(field.split("=", 1) for field in fields if "=" in field)
    if "ad" in params:
        return line
    if "w" not in params or "l" not in params:
        fail(f"device without w or l: {line}")
    width = um(params["w"])
    length = um(params["l"])
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    head = [field for field in fields if "=" not in field]
    return (f"{' '.join(head)} w={width:g} l={length:g} ad={area:g} as={area:g}"
            f" pd={perimeter:g} ps={perimeter:g}")


def cell_copy(name, pins, body):
    lines = [f".subckt {name} {' '.join(pins)}"]
    for line in body.strip().splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if re.search(r"sky130_fd_pr__[np]fet", line):
            line = with_junctions(line)
        lines.append(line)
    lines.append(".ends")
    return lines


# ---- main ----------------------------------------------------------------------

def main():
    OUT_DIR.mkdir(parents=True, exist_ok=True)
    liberty, spice = kit_paths()
    kit = kit_subcircuits(spice)
    design = synthesise(liberty)
    if TOP not in design["modules"]:
        fail(f"yosys wrote no module {TOP}")
    module = design["modules"][TOP]
    check_outputs(module)

    pins_of = {name: pins for name, (pins, _) in kit.items()}
    used = sorted({cell["type"] for cell in module["cells"].values()})
    rule = "* " + "-" * 76
    lines = [
        rule,
        "* ctrl.spice   generated netlist of the control logic",
        rule,
        "* Generated by scripts/ctrl_netlist.py from rtl/ctrl.sv. Do not edit.",
        "",
        f".subckt {TOP} {' '.join(sum((bit_names(port, width) for port, width in PORTS.items()), []))} vdd vss",
        *instances(module, pins_of),
        f".ends {TOP}",
        "",
        f"* Kit cells copied from {spice.name}",
        f"* The kit's MOS carry no junction areas, so ad = as = W * {DIFFUSION_UM}",
        f"* and pd = ps = 2 * (W + {DIFFUSION_UM}) are added here, in um.",
    ]
    for name in used:
        pins, body = kit[name]
        lines += ["", *cell_copy(name, pins, body)]
    target = OUT_DIR / "ctrl.spice"
    target.write_text("\n".join(lines) + "\n")
    print(f"ctrl_netlist: wrote {target.relative_to(ROOT)} with {len(module['cells'])} cells"
          f" ({', '.join(used)})")


if __name__ == "__main__":
    main()

# ----------------------------------------------------------------------------
# blocks.py   block runs in ngspice and their parameters
# ----------------------------------------------------------------------------
import math
import os
import pathlib
import re
import subprocess

import numpy as np

from measure.waveform import MeasureError, load_columns

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

# Filter positions: bank name, node it ends on, side of that node
POSITIONS = {
    "r1p": ("x1", "m"), "r1m": ("x1", "p"),
    "rqp": ("x1", "m"), "rqm": ("x1", "p"),
    "r3p": ("x1", "p"), "r3m": ("x1", "m"),
    "r2p": ("x2", "m"), "r2m": ("x2", "p"),
}
MODES = ("full", "lp")

# Next stage on OTA2: one R1 bank per side, and 2 pF; driving stage per side
NEXT_STAGE_CAP = 2e-12
SOURCE_RESISTANCE = 100.0


class BlockError(Exception):
    """A block run that failed or left a figure that cannot be read."""


# ---- running ngspice -------------------------------------------------------------
class Simulator:
    """Runs decks through the sign-off header and cell netlist of one corner."""

    def __init__(self, folder, header, netlist):
        self.folder = pathlib.Path(folder)
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockError(f"{path}: no such file")

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BlockError("not set: " + " ".join(missing))
        return cls(*(os.environ[name] for name in names))

    def compose(self, name, text):
        """Deck text with the corner, the cells and the project's includes."""
        lines = text.splitlines()
        title, body = lines[0], lines[1:]
        out = [title, f".include {self.header}", f".include {self.netlist}"]
        for line in body:
            match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if match and not pathlib.Path(match.group(1)).is_absolute():
                line = f".include {ROOT / match.group(1)}"
            out.append(line)
        return "\n".join(out) + "\n"

    def run(self, name, text, includes=()):
        """Run one deck in its own folder; return the folder and its log."""
        work = self.folder / name
        work.mkdir(parents=True, exist_ok=True)
        prefix = "".join(f".include {ROOT / path}\n" for path in includes)
        lines = text.splitlines(keepends=True)
        deck = self.compose(name, lines[0] + prefix + "".join(lines[1:]))
        (work / "deck.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (work / "ngspice.log").write_text(log)
        if result.returncode != 0:
            raise BlockError(f"{name}: ngspice exited {result.returncode} (see {work}/ngspice.log)")
        for line in log.splitlines():
            if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
                raise BlockError(f"{name}: {line.strip()}")
        return work, log


def echoed(log, name):
    """Value of a `name = number` line of a log."""
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise BlockError(f"no figure {name} in the log")
    try:
        value = float(match.group(1))
    except ValueError:
        raise BlockError(f"{name}: not a number: {match.group(1)!r}") from None
    if not math.isfinite(value):
        raise BlockError(f"{name}: not finite")
    return value


def table(path, columns):
    """Numeric table that wrdata wrote, with its line of vector names."""
    try:
        return load_columns(path, columns, least_rows=2, names=True)
    except MeasureError as error:
        raise BlockError(str(error)) from None


def template(name, values):
    """Deck text of model/decks/NAME.sp with its @KEY@ fields filled in."""
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", f"{value:.6g}")
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise BlockError(f"{name}.sp: fields left unfilled: {' '.join(sorted(set(left)))}")
    return text


# ---- passives -------------------------------------------------------------------
def run_passives(simulator):
    """Bank admittances and supply injection per position, and the C unit.

    Each bank is a two-port: its series admittance (a driven, b held), and
    the shunt at its b end (b driven, a held, less the series part).
    """
    text = (DECKS / "passives.sp").read_text()
    work, log = simulator.run("passives", text, includes=["benches/fixture.spice", "ip/biquad.spice"])
    names = ("r1p", "r1m", "rqp", "rqm", "r2p", "r2m", "r3p", "r3m")
    columns = 1 + 2 * len(names)
    banks = {}
    for mode in MODES:
        transfer = table(work / f"transfer_{mode}.txt", columns)
        own = table(work / f"self_{mode}.txt", columns)
        inject = table(work / f"inject_{mode}.txt", columns)
        series, shunt, injection, resistance = {}, {}, {}, {}
        for index, bank in enumerate(names):
            column = 1 + 2 * index
            series[bank] = transfer[:, column] + 1j * transfer[:, column + 1]
            shunt[bank] = own[:, column] + 1j * own[:, column + 1] - series[bank]
            injection[bank] = inject[:, column] + 1j * inject[:, column + 1]
            if series[bank][0].real <= 0:
                raise BlockError(f"bank {bank}: conductance {series[bank][0].real} in {mode} mode")
            resistance[bank] = 1 / series[bank][0].real
        banks[mode] = {"frequency": transfer[:, 0], "series": series, "shunt": shunt,
                       "resistance": resistance, "inject_frequency": inject[:, 0],
                       "injection": injection}
    capacitor = echoed(log, "c_array_f")
    bottom = echoed(log, "c_bottom_f")
    if capacitor <= 0:
        raise BlockError(f"capacitor array reads {capacitor} F")
    return banks, capacitor, bottom


def position_loads(banks, capacitor, bottom):
    """Resistors on each OTA output and the CM weights of x1, per mode.

    The DM load per side is RQ || R2 on OTA1 and R3 || the next stage's R1
    on OTA2; the capacitance is the array with its bottom plate, and 2 pF
    more on OTA2.
    """
    loads = {}
    for mode in MODES:
        r = banks[mode]["resistance"]
        rq, r2, r3, r1 = (0.5 * (r[name + "p"] + r[name + "m"]) for name in ("rq", "r2", "r3", "r1"))
        g1, gq, g3 = 1 / (r1 + SOURCE_RESISTANCE), 1 / rq, 1 / r3
        loads[mode] = {
            "rq": rq, "r2": r2, "r3": r3, "next": r1,
            "dm": (rq * r2 / (rq + r2), r3 * r1 / (r3 + r1)),
            "weights": (g1 / (g1 + gq + g3), gq / (g1 + gq + g3), g3 / (g1 + gq + g3)),
        }
    c_one = capacitor + bottom
    return loads, c_one, c_one + NEXT_STAGE_CAP


def thevenin(block, resistance, capacitance):
    """Open-circuit gain and output impedance per side of an OTA measured
    into its position load R || C."""
    s = 2j * np.pi * block["frequency"]
    load = 1 / (1 / resistance + s * capacitance)
    impedance = 1 / (1 / block["loaded_impedance"] - 1 / load)
    return block["gain"] * (1 + impedance / load), impedance


# ---- OTAs -------------------------------------------------------------------------
def run_otas(simulator, loads, cload1, cload2):
    """Open loop, supply injection, noise and static transfer of both OTAs."""
    values = {"CLOAD1": cload1, "CLOAD2": cload2}
    for mode in MODES:
        load = loads[mode]
        suffix = mode.upper()
        values.update({f"RQ_{suffix}": load["rq"], f"R2_{suffix}": load["r2"],
                       f"R3_{suffix}": load["r3"], f"RN_{suffix}": load["next"]})
        for name, weight in zip(("WEIGHT1", "WEIGHTQ", "WEIGHT3"), load["weights"]):
            values[f"{name}_{suffix}"] = weight
    work, log = simulator.run("ota", template("ota", values), includes=["benches/fixture.spice"])
    otas = {}
    for mode in MODES:
        openloop = table(work / f"openloop_{mode}.txt", 9)
        supply = table(work / f"supply_{mode}.txt", 5)
        static = table(work / f"static_{mode}.txt", 3) if mode == "full" else None
        output = table(work / f"output_{mode}.txt", 5)
        for position in (1, 2):
            noise = table(work / f"noise{position}_{mode}.txt", 2)
            column = 2 * position - 1
            otas[(position, mode)] = {
                "frequency": openloop[:, 0],
                "gain": openloop[:, column] + 1j * openloop[:, column + 1],
                "input_admittance": openloop[:, column + 4] + 1j * openloop[:, column + 5],
                "loaded_impedance": output[:, column] + 1j * output[:, column + 1],
                "supply_frequency": supply[:, 0],
                "supply": supply[:, column] + 1j * supply[:, column + 1],
                "noise_frequency": noise[:, 0],
                "noise_density": noise[:, 1],
                "static_input": None if static is None else static[:, 0],
                "static_output": None if static is None else static[:, position],
                "offset": echoed(log, f"offset{position}_{mode}_v"),
            }
    return otas

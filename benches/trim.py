#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py   trim search and trimmed figures of the filter
# ----------------------------------------------------------------------------
"""Finds the trim code at the corner that signoff sets, as a production
tester does, then runs the ac sweep in both modes and the full-mode noise at
that code. Every step runs in one interactive ngspice, because each start
reads the kit's models again."""
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.cutoff import cutoff, passband_gain  # noqa: E402
from measure.qfit import fit as fit_q  # noqa: E402
from measure.trim import HIGHEST, LOWEST, code_from_levels, error_pct, printed, search  # noqa: E402
from measure.waveform import MeasureError, load_columns, report  # noqa: E402
from model.blocks import ROOT, BlockError, Simulator  # noqa: E402

PASSBAND = 1e3
NOMINAL = {"full": 400e3, "lp": 100e3}
SWEEP = "dec 40 100 10meg"
NOISE = "dec 20 1k 400k"
FAILURE = re.compile(r"\berror\b|aborted|no convergence|singular matrix|timestep too small",
                     re.IGNORECASE)
MARK = "trim-command-done"


# ---- interactive ngspice ------------------------------------------------------------
class Ngspice:
    """ngspice in pipe mode on one deck, answering one command at a time."""

    def __init__(self, folder, deck):
        self.transcript = open(folder / "ngspice.log", "w")
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", deck], cwd=folder, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.run("set noaskquit")

    def run(self, command):
        """Lines that the command printed; any error line fails the bench."""
        self.process.stdin.write(f"{command}\necho {MARK}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.transcript.write(line)
            if line.strip() == MARK:
                break
            lines.append(line.rstrip("\n"))
        else:
            raise MeasureError(f"ngspice ended during '{command}' (see ngspice.log)")
        for line in lines:
            if FAILURE.search(line):
                raise MeasureError(f"'{command}': {line.strip()}")
        return lines

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        # After a failed step ngspice may hang or be gone, so it is killed
        if kind is not None:
            self.process.kill()
            self.process.wait()
            self.transcript.close()
            return False
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        for line in self.process.stdout:
            self.transcript.write(line)
        code = self.process.wait()
        self.transcript.close()
        if code != 0:
            raise MeasureError(f"ngspice exited {code} (see ngspice.log)")
        return False


# ---- the filter under test ----------------------------------------------------------
class Filter:
    """The filter of benches/trim.sp at its present code."""

    def __init__(self, spice, folder, vdd):
        self.spice = spice
        self.folder = folder
        self.vdd = vdd
        self.code = 0

    def set_code(self, code):
        if code != self.code:
            self.spice.run(f"alterparam code={code}")
            self.spice.run("reset")
            self.code = code
        pins = [f"@v.xtrim.vb{bit}[dc]" for bit in range(4, -1, -1)]
        lines = self.spice.run("print " + " ".join(pins))
        applied = code_from_levels([printed(lines, pin) for pin in pins], self.vdd)
        if applied != code:
            raise MeasureError(f"trim pins carry code {applied}, not {code}")

    def low_power(self):
        for command in ("alter emode gain=0", "alter rlp 120k", "alter rlm 120k"):
            self.spice.run(command)

    def gain_db(self, frequency):
        self.spice.run(f"ac lin 1 {frequency:g} {frequency:g}")
        self.spice.run("let point = db(v(outp,outm))")
        return printed(self.spice.run("print point"), "point")

    def sweep(self, name):
        """Cutoff, passband gain and fitted Q of an ac sweep, kept in name."""
        self.spice.run(f"ac {SWEEP}")
        self.spice.run("let gain = db(v(outp,outm))")
        self.spice.run(f"wrdata {name} gain")
        data = load_columns(self.folder / name, 2)
        frequency, gain = data[:, 0], data[:, 1]
        return {"fc": cutoff(frequency, gain, PASSBAND),
                "gain": passband_gain(frequency, gain, PASSBAND),
                "q": fit_q(frequency, gain)[2]}

    def noise_uvrms(self):
        self.spice.run(f"noise v(outp,outm) vsig {NOISE}")
        return 1e6 * printed(self.spice.run("print inoise_total"), "inoise_total")


# ---- figures --------------------------------------------------------------------------
def measure(simulator, vdd):
    deck = simulator.compose("trim", (ROOT / "benches" / "trim.sp").read_text())
    (simulator.folder / "trim.sp").write_text(deck)
    with Ngspice(simulator.folder, "trim.sp") as spice:
        part = Filter(spice, simulator.folder, vdd)
        part.set_code(0)
        reference = part.gain_db(PASSBAND)

        def relative(code):
            part.set_code(code)
            return part.gain_db(NOMINAL["full"]) - reference

        code, steps = search(relative)
        trace = [f"passband gain at 1 kHz, code 0: {reference:.4f} dB"]
        trace += [f"code {step:+3d}: {gain:8.4f} dB at 400 kHz" for step, gain in steps.items()]
        trace.append(f"chosen code {code:+d}")

        # An end code has one neighbour, and its figure is left out
        neighbours = {}
        for name, other in (("lower", code - 1), ("upper", code + 1)):
            if LOWEST <= other <= HIGHEST:
                part.set_code(other)
                neighbours[name] = part.sweep(f"trim_full_{name}.txt")["fc"]
            else:
                trace.append(f"no {name} neighbour")
        (simulator.folder / "trim_search.txt").write_text("\n".join(trace) + "\n")

        part.set_code(code)
        full = part.sweep("trim_full.txt")
        noise = part.noise_uvrms()
        part.low_power()
        low_power = part.sweep("trim_lp.txt")

    figures = [
        ("code", f"{code:d}"),
        ("fc_full_khz", f"{full['fc'] / 1e3:.3f}"),
        ("fc_lp_khz", f"{low_power['fc'] / 1e3:.3f}"),
        ("fc_full_err_pct", f"{error_pct(full['fc'], NOMINAL['full']):.3f}"),
        ("fc_lp_err_pct", f"{error_pct(low_power['fc'], NOMINAL['lp']):.3f}"),
        ("gain_full_db", f"{full['gain']:.4f}"),
        ("q_full", f"{full['q']:.4f}"),
        ("q_lp", f"{low_power['q']:.4f}"),
        ("noise_full_uvrms", f"{noise:.2f}"),
    ]
    figures += [(f"fc_full_err_{name}_pct", f"{error_pct(value, NOMINAL['full']):.3f}")
                for name, value in neighbours.items()]
    return figures


def main():
    def figures():
        try:
            simulator = Simulator.from_environment()
            return measure(simulator, float(os.environ["SIGNOFF_VDD"]))
        except (BlockError, KeyError, ValueError, OSError) as error:
            raise MeasureError(f"{type(error).__name__}: {error}") from None

    return report("trim", figures)


if __name__ == "__main__":
    sys.exit(main())

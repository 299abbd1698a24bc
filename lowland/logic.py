import re
import subprocess
from pathlib import Path

from lowland import ROOT

LOGIC = ["rtl/lowland_ctrl.sv", "rtl/lowland_fbcount.sv", "rtl/lowland_reset_sync.sv"]
MODEL = "model/pll_model.sv"
BENCH = "rtl/tb/logic_tb.sv"
RESET_BENCH = "rtl/tb/reset_tb.sv"
TOP_FINE = 60
BOTTOM_FINE = 3
TRACK_MARGIN = 6


class BenchError(RuntimeError):
    pass


def parse_case(text):
    """Failed checks and notes of one simulation's output; anything but exactly one count line is an error."""
    counts = re.findall(r"^checks_failed = (\S+)\s*$", text, re.MULTILINE)
    if len(counts) != 1:
        raise BenchError(f"expected one 'checks_failed' line, found {len(counts)}")
    if not counts[0].isdigit():
        raise BenchError(f"unreadable check count '{counts[0]}'")
    misses = [line.strip()[len("miss: "):] for line in text.splitlines() if line.strip().startswith("miss: ")]
    if int(counts[0]) < len(misses):
        raise BenchError(f"{len(misses)} misses listed but {counts[0]} counted")
    return int(counts[0]), misses


def parse_codes(text):
    """Band, coarse, fine, steps per tap and vctrl of the first 'locked' report."""
    match = re.search(r"^\s*locked: state \d+ band (\d+) n \d+ coarse (\d+) fine (\d+) steps (\d+) "
                      r"cal_fail 0 inj_en 1 vctrl ([-0-9.]+)\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError("no calibrated lock reported")
    band, coarse, fine, steps = (int(match.group(k)) for k in range(1, 5))
    return {"band": band, "coarse": coarse, "fine": fine, "steps": steps, "vctrl": float(match.group(5))}


def carry_starts(coarse, fine, steps):
    """Starting codes from which tracking must carry to reach (coarse, fine), upward and downward.

    Each start sits a few fine steps short of the end of its tap, as many taps away
    as it takes for the aligned code to lie beyond that end by TRACK_MARGIN steps,
    because tracking with injection on settles a few steps off the calibrated code.
    """
    if not 1 <= steps <= 63 or not 0 <= fine <= 63 or not 0 <= coarse <= 15:
        raise ValueError(f"codes out of range: coarse {coarse}, fine {fine}, steps {steps}")
    starts = []
    taps = next(k for k in range(1, 80) if fine + k * steps > 63 + TRACK_MARGIN)
    if coarse - taps >= 0 and fine + taps * steps - TOP_FINE <= 3 * steps:
        starts.append((coarse - taps, TOP_FINE, 1))
    taps = next(k for k in range(1, 80) if fine - k * steps < -TRACK_MARGIN)
    if coarse + taps <= 15 and BOTTOM_FINE - (fine - taps * steps) <= 3 * steps:
        starts.append((coarse + taps, BOTTOM_FINE, -1))
    return starts


def start_phase(divide, ring_hz, divider_delay, first_edge=24e-9):
    """Model ring phase at time zero that puts an fb edge on the reference edge at first_edge."""
    return divide - (first_edge - divider_delay) * ring_hz


def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise BenchError(f"unreadable line in {path}: {line}")
        values[name.strip()] = float(value)
    return values


class Bench:
    def __init__(self, folder):
        self.folder = folder
        self.results = []
        self.errors = []

    def build(self, name, sources, parameters=None):
        target = self.folder / f"{name}.vvp"
        command = ["iverilog", "-g2012", "-o", str(target)]
        command += [f"-Plogic_tb.{key}={value}" for key, value in (parameters or {}).items()]
        command += [str(ROOT / source) for source in sources]
        result = subprocess.run(command, capture_output=True, text=True)
        (self.folder / f"{name}.build.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"build {name} failed: {result.stderr.strip()[:400]}")
        return target

    def run(self, label, image, plusargs):
        command = ["vvp", "-n", str(image)] + [f"+{arg}" for arg in plusargs]
        result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
        text = result.stdout + result.stderr
        (self.folder / f"{label}.log").write_text(text)
        try:
            if result.returncode != 0:
                raise BenchError(f"vvp exited with {result.returncode}")
            failed, misses = parse_case(text)
        except BenchError as error:
            self.errors.append(f"{label}: {error}")
            failed, misses = 1, [str(error)]
        self.results.append((label, failed, misses))
        note = "pass" if failed == 0 else f"fail ({failed}): " + "; ".join(misses[:3])
        print(f"case {label}: {note}", flush=True)
        return text


def run_searched(bench, label, image, plusargs, bands):
    """A case that must end in a band that an undisturbed cold search at N = 16 ends in."""
    if not bands:
        bench.results.append((label, 1, ["no cold band"]))
        print(f"case {label}: fail (1): no calibrated cold lock at N = 16 to compare with")
        return
    bench.run(label, image, plusargs + [f"bands={band_mask(bands)}"])


def band_mask(bands):
    """One bit a band, as the testbench reads it."""
    if any(not 0 <= band <= 15 for band in bands):
        raise ValueError(f"bands out of range: {sorted(bands)}")
    return sum(1 << band for band in set(bands))


def run_carry(bench, params, codes):
    """Start in TRACK short of a tap's end, as a simulation wrapper does, and watch tracking carry."""
    # a cold lock without calibration is a design failure, counted here as well as in its own case
    if codes is None:
        bench.results.append(("carry", 1, ["no codes"]))
        print("case carry: fail (1): no calibrated codes from the cold lock at tt")
        return
    values = read_params(params)
    starts = carry_starts(codes["coarse"], codes["fine"], codes["steps"])
    if not starts:
        bench.results.append(("carry", 1, ["no start codes"]))
        print("case carry: fail (1): no start codes within reach")
        return
    for coarse, fine, step in starts:
        direction = "up" if step > 0 else "down"
        parameters = {"START_TRACK": 1, "START_N": 16, "START_BAND": codes["band"],
                      "START_COARSE": coarse, "START_FINE": fine, "START_STEPS": codes["steps"]}
        try:
            image = bench.build(f"carry_{direction}", LOGIC + [MODEL, BENCH], parameters)
        except BenchError as error:
            bench.errors.append(f"carry_{direction}: {error}")
            bench.results.append((f"carry_{direction}", 1, [str(error)]))
            continue
        phase = start_phase(16, 16 * 62.5e6, values["divider_delay_s"])
        bench.run(f"carry_{direction}", image, [f"params={params}", "case=carry", f"expect={step}",
                                                f"vctrl0={codes['vctrl']}", f"phase0={phase}"])

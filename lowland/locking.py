import subprocess
from pathlib import Path

from lowland import ROOT

RETURN_PHASES = 8
LIMIT_US = 60


def compile_lock_bench(workdir):
    sources = [ROOT / "model" / "pll_model.sv", *sorted((ROOT / "rtl").glob("*.sv")), ROOT / "model" / "tb_lock.sv"]
    if not (ROOT / "rtl" / "lowland_ctrl.sv").exists():
        raise RuntimeError("rtl/lowland_ctrl.sv is missing, so the model has no logic to close around")
    binary = workdir / "tb_lock.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError("iverilog failed on the lock bench:\n" + result.stdout + result.stderr)
    return binary


def run_lock(binary, params_file, log, divide=16, absence_ns=0.0, phases=RETURN_PHASES):
    """One lock bench run: cold lock, then phases absences of absence_ns if it is set. Returns its log."""
    arguments = ["vvp", "-n", str(binary), f"+params={params_file}", f"+divide={divide}",
                 f"+limit_us={LIMIT_US}"]
    if absence_ns:
        arguments += [f"+absence_ns={absence_ns}", f"+phases={phases}"]
    with open(log, "w") as output:
        result = subprocess.run(arguments, stdout=output, stderr=subprocess.STDOUT)
    text = Path(log).read_text()
    if result.returncode != 0 or "$finish called" not in text:
        raise RuntimeError(f"the lock bench failed; see {log}")
    return text


def events(text):
    """First time (ps) of each event name in a lock bench log."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == "event" and words[1] not in found:
            try:
                found[words[1]] = float(words[2])
            except ValueError:
                raise RuntimeError(f"unreadable event line: {line!r}") from None
    return found


def lock_time_us(found):
    if "locked" not in found or "release" not in found:
        return None
    return (found["locked"] - found["release"]) * 1e-6


def relock_time_us(found):
    if "relocked" not in found or "return" not in found:
        return None
    return (found["relocked"] - found["return"]) * 1e-6


def settled_ratio(text, ref_period_ps=16000.0):
    """The ring's frequency over the reference's at the settled event of a lock bench log, which
    shows that the divide ratio written over the bus took effect."""
    for line in text.splitlines():
        words = line.split()
        if words[:2] != ["event", "settled"]:
            continue
        fields = dict(zip(words[3::2], words[4::2]))
        try:
            return float(fields["ring_hz"]) * ref_period_ps * 1e-12
        except (KeyError, ValueError):
            raise RuntimeError(f"no readable ring_hz in the settled event: {line!r}") from None
    raise RuntimeError("the lock bench log has no settled event")


def relocks(text):
    """(absence in ns, return phase in ps, relock time in us or None) for every return in a log.

    A return that a timeout or the end of the log leaves without a rise of `locked` gives None.
    """
    found, pending = [], None
    for line in text.splitlines():
        words = line.split()
        if len(words) < 3 or words[0] != "event" or words[1] not in ("return", "relocked", "timeout"):
            continue
        try:
            at = float(words[2])
            if words[1] == "return":
                if pending:
                    found.append(pending[:2] + (None,))
                fields = dict(zip(words[3::2], words[4::2]))
                pending = (float(fields["absence_ns"]), float(fields["return_ps"]), at)
            elif pending and words[1] == "relocked":
                found.append(pending[:2] + ((at - pending[2]) * 1e-6,))
                pending = None
            elif pending:
                found.append(pending[:2] + (None,))
                pending = None
        except (KeyError, ValueError):
            raise RuntimeError(f"unreadable event line: {line!r}") from None
    if pending:
        found.append(pending[:2] + (None,))
    return found


def worst(values):
    """Largest (value, label), or None when any value is missing or there are none."""
    if not values or any(value is None for value, _ in values):
        return None
    return max(values, key=lambda item: item[0])


def fit_points(folder):
    """Time points that each ngspice session of the fit wrote, from its data files."""
    points = {}
    for data in sorted(Path(folder).glob("*.txt")):
        with open(data) as table:
            points[data.stem] = sum(1 for _ in table) - 1
    return points

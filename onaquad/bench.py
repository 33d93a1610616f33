"""Helpers that the command benches share: transient decks around signoff's netlist, runs and figures."""
import fcntl
import hashlib
import math
import os
import re
import resource
import shutil
import subprocess
import threading
import time
from pathlib import Path

from onaquad import downconvert, procedure, sinefit, trim

ROOT = Path(__file__).resolve().parent.parent
CAPTURE_PINS = ["v(ifi_p)", "v(ifi_n)", "v(ifq_p)", "v(ifq_n)"]
# LO frequencies at which image rejection is judged: the band edges and the centre
BAND_HZ = [2.400e9, procedure.LO_HZ, 2.4835e9]

# trim bench transient: RF at LO + 20 MHz, 10 ns of settling, then one IF period, which also holds 122 LO
# and 123 RF periods; the trim's rows read moves from code zero, which settle earlier than the figures
# themselves (design notes, section Benches)
TRIM_RF_HZ = downconvert.LO_HZ + 20e6
TRIM_START, TRIM_STOP = 10e-9, 60e-9


def pins(code):
    return " ".join("vdd" if bit else "0" for bit in trim.code_pins(code))


def top_level():
    """The top level without its core, which signoff's netlist carries (extracted or schematic)."""
    text = (ROOT / "cells" / "onaquad.spice").read_text()
    text = re.sub(r"^\.include core\.spice$", "", text, flags=re.MULTILINE)
    return text.replace(".include inductor.spice", f".include {ROOT}/cells/inductor.spice")


def transient_deck(phase_code, gain_code, rf_hz, lo_hz=downconvert.LO_HZ, stop=downconvert.STOP, header=None):
    """The downconvert deck at another RF, LO, length and codes; header defaults to signoff's."""
    deck = (ROOT / "benches" / "downconvert.sp").read_text()
    header = header or os.environ["SIGNOFF_HEADER"]
    edits = [
        (r"\A[^\n]*", f"whole onaquad, RF {rf_hz / 1e9:.5f} GHz, LO {lo_hz / 1e9:.5f} GHz, "
                      f"phase code {phase_code:+d}, gain code {gain_code:+d}"),
        (r"sin\(0 20m 2\.45g\)", f"sin(0 20m {rf_hz:.8g})"),
        (r"sin\(0 0\.6325 2\.44g\)", f"sin(0 0.6325 {lo_hz:.8g})"),
        (r"^tran 10p \d+n 0 10p$", f"tran 10p {stop * 1e9:.0f}n 0 10p"),
        (r"^xdut .*onaquad$", f"xdut vdd 0 rf lo ifi_p ifi_n ifq_p ifq_n {pins(gain_code)} {pins(phase_code)} "
                              "0 0 i_above_q phase_above_90 tone onaquad"),
        (r"^\.include \$ROOT/cells/onaquad\.spice$",
         f".include {header}\n.include {os.environ['SIGNOFF_NETLIST']}\n" + top_level()),
    ]
    for pattern, text in edits:
        deck, count = re.subn(pattern, lambda _: text, deck, flags=re.MULTILINE)
        if count != 1:
            raise RuntimeError(f"the downconvert deck has {count} matches of {pattern!r}")
    return deck.replace("$ROOT", str(ROOT))


CODE_NODES = ["gain_s", "gain4", "gain3", "gain2", "gain1", "gain0",
              "phase_s", "phase4", "phase3", "phase2", "phase1", "phase0"]


def code_levels(phase_code, gain_code, supply):
    """The twelve code pins' levels, gain first, as the top level orders them."""
    return [supply * bit for bit in trim.code_pins(gain_code) + trim.code_pins(phase_code)]


def batch_deck(codes, rf_hz, stop, supply=1.8):
    """One deck that runs the downconvert transient at each (phase, gain) code pair in turn, writing
    phase+P_gain+G.dat for each. The circuit is read once and each transient starts from its own operating
    point at its codes, so the files hold what one deck a code would write; the kit's models take about
    3.4 of the 32 CPU seconds of a trim transient to read."""
    if not codes:
        raise ValueError("a batch needs at least one pair of codes")
    deck = transient_deck(0, 0, rf_hz=rf_hz, stop=stop)
    pins_line = re.compile(r"^(xdut vdd 0 rf lo ifi_p ifi_n ifq_p ifq_n) (?:\S+ ){12}(0 0 i_above_q phase_above_90 tone onaquad)$",
                           re.MULTILINE)
    deck, count = pins_line.subn(lambda found: f"{found[1]} {' '.join(CODE_NODES)} {found[2]}", deck)
    if count != 1:
        raise RuntimeError("the transient deck has no single xdut line")
    sources = "\n".join(f"v{node} {node} 0 dc {level:g}"
                        for node, level in zip(CODE_NODES, code_levels(*codes[0], supply)))
    body = re.search(r"^(tran .*?^wrdata downconvert\.dat [^\n]*)$", deck, re.MULTILINE | re.DOTALL)
    if body is None:
        raise RuntimeError("the transient deck has no tran to wrdata block")
    runs = []
    for phase_code, gain_code in codes:
        alters = [f"alter v{node} dc = {level:g}"
                  for node, level in zip(CODE_NODES, code_levels(phase_code, gain_code, supply))]
        block = body[1].replace("wrdata downconvert.dat", f"wrdata {code_file(phase_code, gain_code)}")
        runs.append("\n".join(alters + [block, "destroy all"]))
    deck = deck[:body.start()] + "\n".join(runs) + deck[body.end():]
    return deck.replace("\n.control\n", f"\n{sources}\n\n.control\n", 1)


def code_file(phase_code, gain_code):
    return f"phase{phase_code:+d}_gain{gain_code:+d}.dat"


def header_at(path, temperature, supply):
    """A copy of signoff's header at another temperature and supply, same process and passives."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    text, temps = re.subn(r"^\.temp .*$", f".temp {temperature:g}", text, flags=re.MULTILINE)
    text, vdds = re.subn(r"^\.param vdd=.*$", f".param vdd={supply:g}", text, flags=re.MULTILINE)
    if temps != 1 or vdds != 1:
        raise RuntimeError("the signoff header has no single .temp and .param vdd line")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def deck_key(deck):
    """What decides a deck's results: its text with each included file in place, without comments or the
    title line. Two decks with the same key write the same files with the same figures."""
    def expand(text, depth):
        lines = []
        for line in text.splitlines():
            found = re.match(r"^\.include\s+(\S+)\s*$", line)
            if found and depth < 3 and Path(found[1]).is_file():
                lines.extend(expand(Path(found[1]).read_text(), depth + 1))
            elif line.strip() and not line.startswith("*"):
                lines.append(line)
        return lines

    body = deck.split("\n", 1)[1] if "\n" in deck else ""
    text = "\n".join(expand(body, 0))
    return hashlib.sha256(text.encode()).hexdigest()[:24]


def shared_folder():
    """The folder where one signoff run's command benches share their transients. signoff empties its run's
    folder first, so nothing is shared between runs; outside signoff nothing is shared."""
    if "SIGNOFF_DIR" not in os.environ:
        return None
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve().parent.parent / "same_deck"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


_running = 0
_running_lock = threading.Lock()


def is_ngspice(pid):
    try:
        return (Path("/proc") / str(pid) / "comm").read_text().strip() == "ngspice"
    except OSError:
        return False


def ngspice_processes():
    """ngspice processes running on the machine, read from /proc."""
    return sum(is_ngspice(entry.name) for entry in Path("/proc").iterdir() if entry.name.isdigit())


def start_ngspice(folder):
    """Starts ngspice on run.sp in folder once this bench may start one more process. Each bench's first
    transient starts at once, in the slot that signoff gave it; each further one waits until fewer ngspice
    processes run on the machine than it has cores. ngspice does about a quarter less work a second when
    16 run on 8 cores than when 8 do (design notes, section Benches), so the workers fill the cores that
    signoff's other benches leave free and no more. The figures do not depend on it. Within one signoff
    run the benches take turns at the count, so that two do not both start into the last core."""
    global _running
    cores = len(os.sched_getaffinity(0))
    shared = shared_folder()
    while True:
        with _running_lock, open(shared / "machine.lock" if shared else os.devnull, "w") as turn:
            fcntl.flock(turn, fcntl.LOCK_EX)
            if _running == 0 or ngspice_processes() < cores:
                _running += 1
                process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                                           stderr=subprocess.STDOUT, text=True)
                # until the new process shows in /proc, so that the next count sees it
                for _ in range(50):
                    if is_ngspice(process.pid):
                        break
                    time.sleep(0.01)
                return process
        time.sleep(1.0)


def simulate(folder, deck, outputs):
    global _running
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    process = start_ngspice(folder)
    try:
        log, _ = process.communicate(timeout=3600)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        raise
    finally:
        with _running_lock:
            _running -= 1
    (folder / "run.log").write_text(log)
    if process.returncode != 0 or re.search(r"^\s*(Error|Fatal)\b|Timestep too small|fatal", log, re.MULTILINE):
        raise RuntimeError(f"ngspice failed in {folder}")
    for name in outputs:
        if not (folder / name).is_file():
            raise RuntimeError(f"{folder}: ngspice wrote no {name}")
    return log


def run_deck(folder, deck, outputs=()):
    """Runs one deck in its own folder; an ngspice error or a missing output file fails.

    The production and model benches run some of the same transients (the captures at 1.8 V and 27 C are
    the same on ss_cold and ss_hot, and the model checks the production codes at the band frequencies).
    Within one signoff run a deck whose key another bench has already run is not run again: its outputs
    are copied, and the file same_deck names the folder that ran it. A bench that finds the deck running
    waits for it."""
    folder = Path(folder)
    shared = shared_folder()
    if shared is None:
        return simulate(folder, deck, outputs)
    key = deck_key(deck)
    with open(shared / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        record = shared / f"{key}.ran"
        if record.is_file():
            source = Path(record.read_text().strip())
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.sp").write_text(deck)
            # every file the run wrote, since a deck may write more than the caller names (the model
            # bench's .ac deck writes a table a code)
            for path in source.iterdir():
                if path.is_file() and path.name not in ("run.sp", "same_deck"):
                    shutil.copyfile(path, folder / path.name)
            for name in outputs:
                if not (folder / name).is_file():
                    raise RuntimeError(f"{folder}: the same deck in {source} wrote no {name}")
            (folder / "same_deck").write_text(f"not run here: the same deck ran in {source}\n")
            return (folder / "run.log").read_text()
        log = simulate(folder, deck, outputs)
        record.write_text(f"{folder.resolve()}\n")
        return log


def capture_deck(phase_code, gain_code, lo_hz, header, stop=procedure.STOP):
    """The transient of an image-tone capture (RF at LO - IF), writing the four IF pins to capture.dat
    beside the downconvert deck's figures, so that the production and model benches run one deck."""
    deck = transient_deck(phase_code, gain_code, rf_hz=lo_hz - procedure.IF_HZ, lo_hz=lo_hz, stop=stop,
                          header=header)
    # the pins themselves, so that a pin near a rail is seen
    deck, count = re.subn(r"^(wrdata downconvert\.dat .*)$", lambda found: found[1] + "\nwrdata capture.dat "
                          + " ".join(CAPTURE_PINS), deck, flags=re.MULTILINE)
    if count != 1:
        raise RuntimeError("the transient deck has no single wrdata line")
    return deck


def image_capture(folder, header, supply, gain_code, phase_code, lo_hz=procedure.LO_HZ):
    """Gain imbalance and phase error of an image tone at LO - 10 MHz, from one transient."""
    folder = Path(folder)
    run_deck(folder, capture_deck(phase_code, gain_code, lo_hz, header), ["capture.dat", "downconvert.dat"])
    time_axis, wave = sinefit.read_waveform(folder / "capture.dat", CAPTURE_PINS)
    spurs = downconvert.lo_products(lo_hz, lo_hz - procedure.IF_HZ)
    try:
        return procedure.measure(time_axis, (wave["v(ifi_p)"], wave["v(ifi_n)"]),
                                 (wave["v(ifq_p)"], wave["v(ifq_n)"]), procedure.IF_HZ, procedure.START,
                                 procedure.STOP, supply=supply, spurs=spurs, drift=procedure.DRIFT)
    except procedure.CaptureError as error:
        raise procedure.CaptureError(f"{folder}: {error}") from None


def workers(variable, default):
    """A bench's worker count from its variable, or its default share of the machine, capped by the cores
    this process may use. signoff runs several benches at once, so no bench takes every core by default."""
    asked = int(os.environ.get(variable, default))
    if asked < 1:
        raise ValueError(f"{variable} = {asked}")
    return min(asked, len(os.sched_getaffinity(0)))


def print_figures(figures, started):
    """Prints a command bench's figures with its CPU and wall time; a figure that is not finite fails."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_minutes"] = (usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime) / 60
    figures["wall_minutes"] = (time.monotonic() - started) / 60
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        print(f"{name} = {value:.4f}")

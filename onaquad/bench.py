"""Helpers that the command benches share: transient decks around signoff's netlist, runs and figures."""
import math
import os
import re
import resource
import subprocess
import time
from pathlib import Path

from onaquad import downconvert, procedure, sinefit, trim

ROOT = Path(__file__).resolve().parent.parent
CAPTURE_PINS = ["v(ifi_p)", "v(ifi_n)", "v(ifq_p)", "v(ifq_n)"]
# LO frequencies at which image rejection is judged: the band edges and the centre
BAND_HZ = [2.400e9, procedure.LO_HZ, 2.4835e9]

# trim bench transient: RF at LO + 20 MHz, 20 ns of settling, then one IF period, which also holds 122 LO
# and 123 RF periods
TRIM_RF_HZ = downconvert.LO_HZ + 20e6
TRIM_START, TRIM_STOP = 20e-9, 70e-9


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
                              "0 i_above_q phase_above_90 onaquad"),
        (r"^\.include \$ROOT/cells/onaquad\.spice$",
         f".include {header}\n.include {os.environ['SIGNOFF_NETLIST']}\n" + top_level()),
    ]
    for pattern, text in edits:
        deck, count = re.subn(pattern, lambda _: text, deck, flags=re.MULTILINE)
        if count != 1:
            raise RuntimeError(f"the downconvert deck has {count} matches of {pattern!r}")
    return deck.replace("$ROOT", str(ROOT))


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


def run_deck(folder, deck, outputs=()):
    """Runs one deck in its own folder; an ngspice error or a missing output file fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*(Error|Fatal)\b|Timestep too small|fatal", log, re.MULTILINE):
        raise RuntimeError(f"ngspice failed in {folder}")
    for name in outputs:
        if not (folder / name).is_file():
            raise RuntimeError(f"{folder}: ngspice wrote no {name}")
    return log


def capture_deck(phase_code, gain_code, lo_hz, header, stop=procedure.STOP):
    """The transient of an image-tone capture (RF at LO - IF), writing the four IF pins."""
    deck = transient_deck(phase_code, gain_code, rf_hz=lo_hz - procedure.IF_HZ, lo_hz=lo_hz, stop=stop,
                          header=header)
    # the pins themselves, so that a pin near a rail is seen
    deck, count = re.subn(r"^wrdata downconvert\.dat .*$", "wrdata capture.dat " + " ".join(CAPTURE_PINS), deck,
                          flags=re.MULTILINE)
    if count != 1:
        raise RuntimeError("the transient deck has no single wrdata line")
    return deck


def image_capture(folder, header, supply, gain_code, phase_code, lo_hz=procedure.LO_HZ):
    """Gain imbalance and phase error of an image tone at LO - 10 MHz, from one transient."""
    folder = Path(folder)
    run_deck(folder, capture_deck(phase_code, gain_code, lo_hz, header), ["capture.dat"])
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

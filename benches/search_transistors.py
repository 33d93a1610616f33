#!/usr/bin/env python3
"""One trim search on transistors: the SAR in Icarus, each decision from the transistor detector driven by
whole-circuit captures at the codes that the SAR presents, beside the production procedure on the same part."""
import importlib.util
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from onaquad import bench, downconvert, procedure, search_loop, sinefit  # noqa: E402

LO_HZ, IF_HZ, START, STOP = procedure.LO_HZ, procedure.IF_HZ, procedure.START, procedure.STOP
BAND_HZ = bench.BAND_HZ
CLOCK_S = 100e-9
# each pin's IF content up to this harmonic is replayed; the LO products are fitted beside it and left out
HARMONICS = 5
# the IF pins' own impedance, as the detector bench drives them
SOURCE_OHMS, PIN_FARADS = 375, 2e-12
# the production bench's two workers, and one for the search, whose steps follow each other
WORKERS = 3


def search_parameters():
    """The SAR's window, chop and dither lengths in clocks, from its defaults."""
    text = (ROOT / "rtl" / "search.sv").read_text()
    found = {}
    for name in ("SETTLE_CLOCKS", "CHOP_CLOCKS", "DITHER_CLOCKS"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if match is None:
            raise RuntimeError(f"rtl/search.sv has no default for {name}")
        found[name] = int(match[1])
    return found


def seeded_header(work):
    """signoff's header with the kit's mismatch on, drawn with the seed that SEARCH_SEED names. signoff's
    own samples are seeds 1 and up and this header differs from theirs only in these two lines, so seed
    6 here is the sixth sample of a signoff run."""
    seed = int(os.environ["SEARCH_SEED"])
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    edits = [(r"^\.param MC_MM_SWITCH=\d+$", ".param MC_MM_SWITCH=1"), (r"^\.option seed=\d+", f".option seed={seed}")]
    for pattern, line in edits:
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
        if count != 1:
            raise RuntimeError(f"the signoff header has no single line matching {pattern}")
    path = work / "header.spice"
    path.write_text(text)
    return path, seed


def if_content(time_axis, values, lo_hz):
    """The IF tone's and its harmonics' phasors on one pin, each fitted as the procedure fits the tone,
    with the other harmonics and the LO products beside it and the offset's drift."""
    tones = [order * IF_HZ for order in range(1, HARMONICS + 1)]
    spurs = downconvert.lo_products(lo_hz, lo_hz - IF_HZ)
    return [sinefit.fit_tone(time_axis, values, tone, START, STOP,
                             spurs=[other for other in tones if other != tone] + spurs, drift=procedure.DRIFT)
            for tone in tones]


def replay_expression(phasors):
    """A pin's IF content about zero as an expression in time, which has no breakpoints to step to."""
    return " + ".join(f"{abs(phasor):.6e}*cos({2 * np.pi * order * IF_HZ:.10e}*time + {np.angle(phasor):.6f})"
                      for order, phasor in enumerate(phasors, 1))


def settled_common_mode(corner):
    """The IF common mode that the bias_point bench reads at the corner, with the LO idle."""
    for line in (ROOT / "benches" / "core_bench.csv").read_text().splitlines():
        fields = line.split(",")
        if fields[0] == corner:
            return float(fields[4])
    raise RuntimeError(f"benches/core_bench.csv has no row for {corner}")


class Part:
    """The part at the corner: whole-circuit captures at any codes, and the transistor detector on them."""

    def __init__(self, work, header, supply, parameters, common_mode):
        self.work, self.header, self.supply, self.common_mode = work, header, supply, common_mode
        self.window_s = parameters["SETTLE_CLOCKS"] * CLOCK_S
        self.chop_s = parameters["CHOP_CLOCKS"] * CLOCK_S
        self.dither_s = parameters["DITHER_CLOCKS"] * CLOCK_S
        self.captures = {}
        self.records = []
        self.previous = None

    def capture(self, gain_code, phase_code):
        """Image-tone figures and each pin's IF content at one pair of codes, at the corner."""
        key = (gain_code, phase_code)
        if key not in self.captures:
            folder = self.work / f"capture_gain{gain_code:+d}_phase{phase_code:+d}"
            figures = bench.image_capture(folder, self.header, self.supply, gain_code, phase_code, LO_HZ)
            time_axis, wave = sinefit.read_waveform(folder / "capture.dat", bench.CAPTURE_PINS)
            contents = {pin: if_content(time_axis, wave[pin], LO_HZ) for pin in bench.CAPTURE_PINS}
            self.captures[key] = (figures, contents)
        return self.captures[key]

    def sources(self, name, window):
        """Each pin's replay for one window: the common mode and the IF content at the window's code, or
        at its two codes in turn every DITHER_CLOCKS, as the SAR dithers them."""
        codes = [(gain, phase) for gain, phase, _ in window.codes]
        if len(codes) not in (1, 2):
            raise RuntimeError(f"window {window.index} holds {len(codes)} codes")
        lines = []
        if len(codes) == 2:
            lines.append(f"v{name}_select {name}_select 0 pulse(1 0 {self.dither_s - 0.5e-9:.6g} 1n 1n "
                         f"{self.dither_s - 1e-9:.6g} {2 * self.dither_s:.6g})")
        for pin in bench.CAPTURE_PINS:
            node = pin[2:-1]
            waves = [replay_expression(self.capture(*code)[1][pin]) for code in codes]
            if len(codes) == 1:
                expression = waves[0]
            else:
                expression = f"v({name}_select)*({waves[0]}) + (1 - v({name}_select))*({waves[1]})"
            lines.append(f"b{name}_{node} {name}_{node} 0 v = {self.common_mode:.5f} + {expression}")
        return lines

    def detector_deck(self, index, previous, current):
        supply = self.supply
        lines = [f"trim search detector, decision {index}, whole-circuit captures replayed",
                 f".include {self.header}", f".include {os.environ['SIGNOFF_NETLIST']}",
                 f"vsupply vdd 0 {supply:g}", f"vsearch search_en 0 {supply:g}",
                 "* chop from the logic, rising on each window's first clock as the SAR drives it",
                 f"vchop chop_source 0 pulse(0 {supply:g} 0 1n 1n {self.chop_s / 2 - 1e-9:.6g} "
                 f"{self.chop_s:.6g})", "rchop chop_source chop 1k"]
        for name, window in (("previous", previous), ("current", current)):
            lines += self.sources(name, window)
        lines.append(f"vswitch window 0 pwl(0 0 {self.window_s - 0.5e-9:.6g} 0 {self.window_s + 0.5e-9:.6g} 1)")
        for pin in ("ifi_p", "ifi_n", "ifq_p", "ifq_n"):
            lines += [f"b{pin} {pin}_source 0 v = (1 - v(window))*v(previous_{pin}) + v(window)*v(current_{pin})",
                      f"r{pin} {pin}_source {pin} {SOURCE_OHMS}", f"c{pin} {pin} 0 {PIN_FARADS:g}"]
        stop = 2 * self.window_s
        lines += ["xdetector ifi_p ifi_n ifq_p ifq_n search_en chop i_above_q phase_above_90 tone vdd 0 detector",
                  "cgain i_above_q 0 5f", "cphase phase_above_90 0 5f", "ctone tone 0 5f",
                  ".control", "set num_threads=1", "save v(i_above_q) v(phase_above_90) v(tone)",
                  f"tran 2n {stop:.6g} 0 2n",
                  f"meas tran gain_level find v(i_above_q) at={stop - 2e-9:.6g}",
                  f"meas tran phase_level find v(phase_above_90) at={stop - 2e-9:.6g}",
                  f"meas tran tone_level find v(tone) at={stop - 2e-9:.6g}",
                  "print gain_level phase_level tone_level", ".endc", ".end", ""]
        return "\n".join(lines)

    def decide(self, window):
        previous = self.previous or window
        folder = self.work / f"decision{window.index:02d}"
        log = bench.simulate(folder, self.detector_deck(window.index, previous, window), [])
        levels = {}
        for name in ("gain_level", "phase_level", "tone_level"):
            match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
            if match is None:
                raise RuntimeError(f"{folder}: no {name} in the detector's log")
            levels[name] = float(match[1])
        decision = search_loop.Decision(levels["gain_level"] > self.supply / 2,
                                        levels["phase_level"] > self.supply / 2,
                                        levels["tone_level"] > self.supply / 2)
        # the figures that the window held, as the procedure's fit reads the captures
        gain_db = window.mean(lambda gain, phase: self.capture(gain, phase)[0][0])
        phase_deg = window.mean(lambda gain, phase: self.capture(gain, phase)[0][1])
        self.records.append((window, gain_db, phase_deg, decision))
        codes = ", ".join(f"{gain:+d}/{phase:+d}" for gain, phase, _ in window.codes)
        print(f"decision {window.index}: codes {codes}: {gain_db:+.4f} dB, {phase_deg:+.3f} deg; I above Q "
              f"{int(decision.i_above_q)}, phase above 90 {int(decision.phase_above_90)}, tone {int(decision.tone)}",
              flush=True)
        self.previous = window
        return decision


def production_module():
    spec = importlib.util.spec_from_file_location("production_bench", ROOT / "benches" / "production.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    started = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR", "build/search_transistors")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    temperature = float(os.environ["SIGNOFF_TEMP"])
    supply = float(os.environ["SIGNOFF_VDD"])
    header, seed = seeded_header(work)
    # the production bench reads the header from the environment
    os.environ["SIGNOFF_HEADER"] = str(header)
    parameters = search_parameters()
    print(f"search at {supply} V and {temperature:g} C, LO {LO_HZ / 1e9:.5f} GHz, image tone, mismatch seed {seed}, "
          f"window {parameters['SETTLE_CLOCKS']} clocks of {CLOCK_S * 1e9:.0f} ns", flush=True)

    production = production_module()
    figures = {}
    with ThreadPoolExecutor(max_workers=bench.workers("SEARCH_WORKERS", WORKERS)) as pool:
        trimmed = production.Part(work / "production", pool, temperature, supply)
        procedure_job = pool.submit(procedure.run, trimmed)

        part = Part(work / "search", header, supply, parameters, settled_common_mode(os.environ["SIGNOFF_CORNER"]))
        outcome = search_loop.Loop(work / "search" / "logic").search(part.decide)
        if outcome.no_tone:
            raise RuntimeError("the search found no tone")
        judges = {lo_hz: pool.submit(bench.image_capture, work / f"judge_{lo_hz / 1e6:.0f}mhz", header, supply,
                                     outcome.gain_code, outcome.phase_code, lo_hz) for lo_hz in BAND_HZ}
        result = procedure_job.result()
        production_judged = {lo_hz: job.result() for lo_hz, job in
                             trimmed.judge(result.gain_code, result.phase_code).items()}
        if trimmed.at_trim:
            production_judged[LO_HZ] = (result.gain_db, result.phase_deg)
        judged = {lo_hz: job.result() for lo_hz, job in judges.items()}

    # decisions against the captures' own figures, where those sit beyond half a step from zero
    wrong = 0
    for window, gain_db, phase_deg, decision in part.records:
        if abs(gain_db) > 0.04 and decision.i_above_q != (gain_db > 0):
            wrong += 1
        if abs(phase_deg) > 0.4 and decision.phase_above_90 != (phase_deg > 0):
            wrong += 1
    print(f"search: gain code {outcome.gain_code:+d}, phase code {outcome.phase_code:+d}, {outcome.decisions} "
          f"decisions, {len(part.captures)} captures")
    print(f"production: gain code {result.gain_code:+d}, phase code {result.phase_code:+d}")
    for lo_hz in BAND_HZ:
        label = f"{lo_hz / 1e6:.0f}mhz"
        search_irr = sinefit.image_rejection_db(*judged[lo_hz])
        production_irr = sinefit.image_rejection_db(*production_judged[lo_hz])
        print(f"LO {lo_hz / 1e9:.5f} GHz: search {judged[lo_hz][0]:+.4f} dB, {judged[lo_hz][1]:+.3f} deg, "
              f"{search_irr:.2f} dB; production {production_judged[lo_hz][0]:+.4f} dB, "
              f"{production_judged[lo_hz][1]:+.3f} deg, {production_irr:.2f} dB")
        figures[f"search_irr_{label}_db"] = search_irr
        figures[f"production_irr_{label}_db"] = production_irr
    figures.update({
        "search_gain_code": outcome.gain_code,
        "search_phase_code": outcome.phase_code,
        "decisions": outcome.decisions,
        "wrong_decisions": wrong,
        "search_captures": len(part.captures),
        "search_image_rejection_db": sinefit.lower(figures[f"search_irr_{lo_hz / 1e6:.0f}mhz_db"] for lo_hz in BAND_HZ),
        "production_gain_code": result.gain_code,
        "production_phase_code": result.phase_code,
        "production_image_rejection_db": sinefit.lower(figures[f"production_irr_{lo_hz / 1e6:.0f}mhz_db"]
                                                       for lo_hz in BAND_HZ),
    })
    bench.print_figures(figures, started)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, procedure.CaptureError, procedure.ProcedureError, sinefit.WaveformError, ValueError,
            KeyError, OSError, subprocess.TimeoutExpired, search_loop.LoopError) as error:
        sys.exit(f"search_transistors: {error}")

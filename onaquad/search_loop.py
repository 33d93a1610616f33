"""The trim search's SAR in Icarus, its decisions supplied from Python by replay."""
import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "search.sv"
TESTBENCH = ROOT / "rtl" / "tb" / "search_loop_tb.sv"
# the testbench's own limit, and one run more for the result
MAX_DECISIONS = 64
# Icarus runs of a few thousand clocks take well under a second
RUN_TIMEOUT_S = 120


class LoopError(RuntimeError):
    """A testbench that failed, or a request or result that cannot be read."""


@dataclass(frozen=True)
class Window:
    """The codes present during one decision window, each with its share of the window's clocks."""
    index: int
    codes: tuple  # ((gain_code, phase_code, share), ...)

    def mean(self, figure):
        """The share-weighted mean of figure(gain_code, phase_code) over the window."""
        return sum(share * figure(gain_code, phase_code) for gain_code, phase_code, share in self.codes)


@dataclass(frozen=True)
class Decision:
    i_above_q: bool
    phase_above_90: bool
    tone: bool = True


@dataclass(frozen=True)
class Outcome:
    gain_code: int
    phase_code: int
    decisions: int
    no_tone: bool
    windows: tuple


def signed_code(bits):
    """A 6-bit sign-and-magnitude code as written by the testbench (sign set is positive)."""
    if len(bits) != 6 or set(bits) - {"0", "1"}:
        raise LoopError(f"not a 6-bit code: {bits!r}")
    magnitude = int(bits[1:], 2)
    return magnitude if bits[0] == "1" else -magnitude


def read_request(path):
    """A window that the testbench asks a decision for, or the search's result."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: the testbench wrote no request")
    lines = path.read_text().splitlines()
    if not lines or lines[-1] != "end":
        raise LoopError(f"{path}: the request does not end with 'end'")
    head = lines[0].split()
    try:
        if len(head) == 5 and head[0] == "done" and len(lines) == 2:
            return {"decisions": int(head[1]), "gain_code": signed_code(head[2]),
                    "phase_code": signed_code(head[3]), "no_tone": {"0": False, "1": True}[head[4]]}
        if len(head) != 2 or head[0] != "request" or len(lines) < 3:
            raise LoopError(f"{path}: unreadable first line {lines[0]!r}")
        index = int(head[1])
        rows = []
        for line in lines[1:-1]:
            fields = line.split()
            if len(fields) != 4 or fields[0] != "code":
                raise LoopError(f"{path}: unreadable line {line!r}")
            clocks = int(fields[3])
            if clocks <= 0:
                raise LoopError(f"{path}: {clocks} clocks in {line!r}")
            rows.append((signed_code(fields[1]), signed_code(fields[2]), clocks))
    except (ValueError, KeyError) as error:
        raise LoopError(f"{path}: unreadable request ({error})") from None
    total = sum(row[2] for row in rows)
    return Window(index, tuple((gain, phase, clocks / total) for gain, phase, clocks in rows))


class Loop:
    """One compiled testbench in its own folder; searches run one at a time in it. Each step runs the
    bench from reset with the decisions so far, so a search of n decisions takes n + 1 short runs."""

    def __init__(self, folder, rtl=RTL):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.binary = self.folder / "search_loop.vvp"
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(self.binary), str(rtl), str(TESTBENCH)],
                                  capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
        (self.folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
        if compiled.returncode != 0 or not self.binary.is_file():
            raise LoopError(f"iverilog failed in {self.folder}: {compiled.stderr.strip()}")
        self.runs = 0

    def step(self, decisions):
        """Runs the testbench from reset with the decisions so far; returns its request or result."""
        decision_file = self.folder / "decisions.txt"
        decision_file.write_text("".join(f"{int(d.i_above_q)} {int(d.phase_above_90)} {int(d.tone)}\n"
                                         for d in decisions))
        return self.replay(decision_file)

    def replay(self, decision_file):
        request_file = self.folder / "request.txt"
        request_file.unlink(missing_ok=True)
        run = subprocess.run(["vvp", "-n", str(self.binary), f"+decisions={decision_file}",
                              f"+request={request_file}"], capture_output=True, text=True,
                             timeout=RUN_TIMEOUT_S, cwd=self.folder)
        self.runs += 1
        log = run.stdout + run.stderr
        (self.folder / "run.log").write_text(log)
        if run.returncode != 0 or "FATAL" in log:
            raise LoopError(f"the search testbench failed in {self.folder}: {log.strip().splitlines()[-3:]}")
        return read_request(request_file)

    def search(self, decide):
        """A whole search, each window's decision from decide(window), a Decision."""
        decisions, windows = [], []
        for _ in range(MAX_DECISIONS + 1):
            request = self.step(decisions)
            if isinstance(request, dict):
                if request["decisions"] != len(decisions):
                    raise LoopError(f"the search read {request['decisions']} of {len(decisions)} decisions")
                return Outcome(request["gain_code"], request["phase_code"], request["decisions"],
                               request["no_tone"], tuple(windows))
            if request.index != len(decisions):
                raise LoopError(f"the testbench asks for decision {request.index} after {len(decisions)}")
            decision = decide(request)
            if not isinstance(decision, Decision):
                raise LoopError(f"the decision source gave {decision!r}")
            decisions.append(decision)
            windows.append(request)
        raise LoopError(f"no end of the search after {MAX_DECISIONS} decisions")


def behavioural_detector(figures, gain_offset_db, phase_offset_deg):
    """Sign decisions on the window's mean gain imbalance (dB, I over Q) and phase error (degrees) less
    the detector's offsets. figures(gain_code, phase_code) gives the two at one pair of codes."""
    def decide(window):
        values = {(gain, phase): figures(gain, phase) for gain, phase, _ in window.codes}
        gain_db = window.mean(lambda gain, phase: values[gain, phase][0])
        phase_deg = window.mean(lambda gain, phase: values[gain, phase][1])
        if not (math.isfinite(gain_db) and math.isfinite(phase_deg)):
            raise LoopError(f"window {window.index}: figures {gain_db}, {phase_deg}")
        return Decision(gain_db - gain_offset_db > 0, phase_deg - phase_offset_deg > 0, True)
    return decide

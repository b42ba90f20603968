import math
import re
from dataclasses import dataclass

PERIOD = 50e-9  # trim clock, 20 MHz
EDGE = 0.1e-9
READ_BEFORE_EDGE = 1e-9
WINDOW = 20e-9
WORDS = (0, 31)
TIMING_KEYS = ("WAKE_CYCLES", "TRACK_CYCLES", "HOLD_CYCLES", "SETTLE_CYCLES", "STROBE_CYCLES")


@dataclass(frozen=True)
class Case:
    word: int
    held_q: bool  # Q-only held and I-only judged, else the other way

    @property
    def name(self):
        return f"word{self.word}_held_{'q' if self.held_q else 'i'}"


# I held then Q held at each word, so the decisions alternate when both words reach past the imbalance
CASES = tuple(Case(word, held_q) for word in WORDS for held_q in (False, True))


@dataclass(frozen=True)
class Cycle:
    track: float   # live at the end of tracking, V
    held: float    # held before the strobe, V
    live: float    # live before the strobe, V
    out: float     # comparator output before the strobe falls, V

    @property
    def hold_error(self):
        return self.held - self.track

    @property
    def excess(self):
        """Live above the level it had while sampled."""
        return self.live - self.track


# TIMING OF THE TRIM LOGIC
def logic_timing(text):
    """Cycle counts of the trim search, from the parameter defaults of its RTL."""
    counts = {}
    for key in TIMING_KEYS:
        found = re.findall(rf"parameter\s+int\s+{key}\s*=\s*(\d+)", text)
        if len(found) != 1:
            raise ValueError(f"no single default for {key} in the trim logic")
        counts[key] = int(found[0])
        if counts[key] < 1:
            raise ValueError(f"{key} must be one cycle or more")
    return {key.removesuffix("_CYCLES").lower(): count * PERIOD for key, count in counts.items()}


# LEVELS
def peak_volts(dbm, ohms=50.0):
    """Peak of a tone of dbm into ohms."""
    if not math.isfinite(dbm):
        raise ValueError(f"level {dbm} dBm is not finite")
    return math.sqrt(2.0 * ohms * 10.0 ** ((dbm - 30.0) / 10.0))


def levels_of(case, levels):
    """Held and live level in dBm, from the I-only and Q-only levels at each word."""
    i_only = levels[f"i{case.word}"]
    q_only = levels[f"q{case.word}"]
    return (q_only, i_only) if case.held_q else (i_only, q_only)


def slope(live_low, live_high, low_dbm, high_dbm):
    """Detector slope in V/dB between two judged levels."""
    if not high_dbm > low_dbm:
        raise ValueError("the levels of a slope must differ and rise")
    return (live_high - live_low) / (high_dbm - low_dbm)


# SOURCES AND MEASURES OF A TRANSIENT
def cycle_length(timing):
    return timing["track"] + timing["hold"] + timing["settle"] + timing["strobe"]


def sources(pairs, timing):
    """Tone amplitude, sample and strobe for one logic cycle a pair of (held, live) peaks."""
    length = cycle_length(timing)
    amp = []
    sample = []
    strobe = [(0.0, "0")]
    for index, (held, live) in enumerate(pairs):
        start = index * length
        change = start + timing["track"] + timing["hold"]
        fire = change + timing["settle"]
        amp += [(start + (EDGE if index else 0.0), f"{held:.6g}"), (change, f"{held:.6g}"), (change + EDGE, f"{live:.6g}"),
                (start + length, f"{live:.6g}")]
        sample += [(start + (EDGE if index else 0.0), "{vdd}"), (start + timing["track"], "{vdd}"),
                   (start + timing["track"] + EDGE, "0"), (start + length, "0")]
        strobe += [(fire, "0"), (fire + EDGE, "{vdd}"), (start + length, "{vdd}"), (start + length + EDGE, "0")]

    def pwl(points):
        return " ".join(f"{time:.5e} {value}" for time, value in points)

    return [f"Vamp amp 0 pwl({pwl(amp)})", f"Vsmp smp 0 pwl({pwl(sample)})", f"Vstb stb 0 pwl({pwl(strobe)})"]


def control(count, timing, step):
    """Transient over count cycles, with the four readings of each echoed on one line."""
    length = cycle_length(timing)
    lines = [".control", "save live held cmp_out", f"tran {step:.3g} {count * length + EDGE:.5e} 0 {step:.3g}"]
    for index in range(count):
        start = index * length
        opened = start + timing["track"]
        fire = opened + timing["hold"] + timing["settle"]
        read = start + length - READ_BEFORE_EDGE
        lines += [f"meas tran track{index} avg v(live) from={opened - WINDOW:.5e} to={opened - EDGE:.5e}",
                  f"meas tran held{index} avg v(held) from={fire - WINDOW:.5e} to={fire:.5e}",
                  f"meas tran live{index} avg v(live) from={fire - WINDOW:.5e} to={fire:.5e}",
                  f"meas tran out{index} find v(cmp_out) at={read:.5e}",
                  f'echo "cycle {index} $&track{index} $&held{index} $&live{index} $&out{index}"']
    return lines + [".endc"]


def read_cycles(text, count):
    """The cycles echoed in an ngspice log, each once, in order."""
    found = {}
    for match in re.finditer(r"^cycle (\d+) (\S+) (\S+) (\S+) (\S+)\s*$", text, re.M):
        index = int(match[1])
        if index in found:
            raise ValueError(f"cycle {index} printed twice")
        try:
            values = [float(value) for value in match.groups()[1:]]
        except ValueError:
            raise ValueError(f"cycle {index}: a reading is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"cycle {index}: a reading is not finite")
        found[index] = Cycle(*values)
    if sorted(found) != list(range(count)):
        raise ValueError(f"expected cycles 0 to {count - 1}, found {sorted(found)}")
    return [found[index] for index in range(count)]


def decision(out, vdd):
    """Comparator output as a bit, live above held; a level between the rails is no decision."""
    if out > 0.8 * vdd:
        return 1
    if out < 0.2 * vdd:
        return 0
    raise ValueError(f"comparator output {out:.3f} V is between the rails at {vdd} V")


# BISECTION OF THE TRIP POINT
def bisect(decide, low, high, steps):
    """Live level against the held one, in dB, bracketing the comparator's trip.

    decide(offset_db) runs one logic cycle and returns (bit, cycle). Each step halves the bracket,
    and the search stops after steps runs. The returned pair are the cycles that decided 0 and 1
    nearest the trip; a search in which either side was never seen fails.
    """
    if not low < high or steps < 1:
        raise ValueError("the bracket must rise and the search make one step or more")
    below = above = None
    for _ in range(steps):
        middle = 0.5 * (low + high)
        bit, cycle = decide(middle)
        if bit:
            high, above = middle, cycle
        else:
            low, below = middle, cycle
    if below is None or above is None:
        raise ValueError(f"the trip lies outside the bracket, last at {low:.3f} to {high:.3f} dB")
    return below, above


def trip_error(below, above):
    """Live excess over its sampled level at the trip, midway between the two nearest decisions."""
    if not below.excess < above.excess:
        raise ValueError("the cycle that decided 1 was not further above its sampled level than the one that decided 0")
    return 0.5 * (below.excess + above.excess)


# MODEL SIDE
def model_bench(timing):
    """Icarus testbench that puts the model through each case with the logic's timing."""
    ns = {key: value * 1e9 for key, value in timing.items()}
    decide = []
    for case in CASES:
        decide.append(f"    decide({case.word}, 1'b{int(case.held_q)});")
    return "\n".join([
        "`timescale 1ns/1ps",
        "",
        "module decision_tb;",
        "",
        "  localparam logic [13:0] I_ONLY = {1'b0, 1'b1, 4'd15, 1'b0, 1'b0, 4'd0};",
        "  localparam logic [13:0] Q_ONLY = {1'b0, 1'b0, 4'd0, 1'b0, 1'b1, 4'd15};",
        "",
        "  logic       stby = 1'b0, det_en = 1'b0, sample = 1'b0, strobe = 1'b0;",
        "  logic       sign_i, en_i, sign_q, en_q, cmp_out;",
        "  logic [3:0] code_i, code_q;",
        "  logic [4:0] bal = 5'd16;",
        "",
        "  vecmod_model model (.*);",
        "",
        "  task automatic decide(input int word, input bit held_q);",
        "    real held_dbm, live_dbm, held_v, live_v;",
        "    bal = word[4:0];",
        "    held_dbm = model.tone_dbm + model.macro_gain_db(held_q ? Q_ONLY : I_ONLY, bal);",
        "    live_dbm = model.tone_dbm + model.macro_gain_db(held_q ? I_ONLY : Q_ONLY, bal);",
        "    {sign_i, en_i, code_i, sign_q, en_q, code_q} = held_q ? Q_ONLY : I_ONLY;",
        "    sample = 1'b1;",
        f"    #({ns['track']:.3f});",
        "    sample = 1'b0;",
        f"    #({ns['hold']:.3f});",
        "    {sign_i, en_i, code_i, sign_q, en_q, code_q} = held_q ? I_ONLY : Q_ONLY;",
        f"    #({ns['settle']:.3f});",
        "    held_v = model.held_now();",
        "    live_v = model.live_now();",
        "    strobe = 1'b1;",
        f"    #({ns['strobe']:.3f});",
        '    $display("model_case %0d %0d %.6f %.6f %.6f %.6f %b", word, held_q, held_dbm, live_dbm, held_v, live_v, cmp_out);',
        "    strobe = 1'b0;",
        "  endtask",
        "",
        "  initial begin",
        "    {sign_i, en_i, code_i, sign_q, en_q, code_q} = I_ONLY;",
        "    #1;",
        "    det_en = 1'b1;",
        f"    #({ns['wake']:.3f});",
        *decide,
        '    $display("model_violations = %0d", model.violations);',
        "    $finish;",
        "  end",
        "",
        "endmodule",
        "",
    ])


@dataclass(frozen=True)
class ModelCase:
    held_dbm: float
    live_dbm: float
    held_v: float
    live_v: float
    bit: int


def read_model(text):
    """Each case's levels, detector voltages and decision, as the model testbench printed them."""
    found = {}
    for match in re.finditer(r"^model_case (\d+) ([01]) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", text, re.M):
        case = Case(int(match[1]), match[2] == "1")
        if case not in CASES or case in found:
            raise ValueError(f"model case {case.name} is not expected or printed twice")
        if match[7] not in ("0", "1"):
            raise ValueError(f"model decision {match[7]} in {case.name}")
        try:
            values = [float(value) for value in match.groups()[2:6]]
        except ValueError:
            raise ValueError(f"model case {case.name}: a value is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"model case {case.name}: a value is not finite")
        found[case] = ModelCase(*values, int(match[7]))
    missing = [case.name for case in CASES if case not in found]
    if missing:
        raise ValueError("the model printed no decision for " + ", ".join(missing))
    violations = re.findall(r"^model_violations = (\d+)\s*$", text, re.M)
    if violations != ["0"]:
        raise ValueError(f"the model saw a strobe with the detector off or sampling ({violations})")
    return found


def model_levels(model):
    """I-only and Q-only levels at each word in dBm at RFOUT, agreeing over the cases.

    The I-only level moves a little with the word too, through the Q path's leakage at code 0.
    """
    levels = {}
    for case, result in model.items():
        held, live = result.held_dbm, result.live_dbm
        pairs = {f"i{case.word}": live if case.held_q else held, f"q{case.word}": held if case.held_q else live}
        for key, value in pairs.items():
            if key in levels and abs(levels[key] - value) > 1e-6:
                raise ValueError(f"the model gives two levels for {key}")
            levels[key] = value
    return levels


def mismatches(circuit, model):
    return sum(circuit[case] != model[case].bit for case in CASES)

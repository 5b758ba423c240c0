"""Bench `reset`: the logic's reset test in Icarus (the specification, section "Check"), on the
RTL and on its synthesised netlist.

Compiles rtl/athalf_ctrl.sv with the test bench rtl/tb/athalf_ctrl_reset_tb.sv and its flop
watch rtl/tb/athalf_ctrl_flops.sv (iverilog -g2012) and runs it once per phase with vvp:
  idle    fb200 and fb50 held low, pok high
  toggle  fb200 at 200 MHz (fb50 a quarter of it), pok high
  nopok   fb200 and fb50 as in toggle, pok low
The logic starts from Icarus's unknown state (every flop and rst_n x), rst_n goes low for
200 ns and is released; the bench prints every output bit (reg_rdata at each of the four
register addresses) at each check time (during reset; 0.1, 1.5, 3, 4.2, 7, 8.2, 10 and 12 us
after the release; nopok also 18.5, 30 and 53 us; then during a second reset, asserted from
LOCKED in toggle and from FAIL in idle and nopok, and 0.1 us after its release).
Then the flow's synthesis alone (synthesise: OpenROAD-flow-scripts' `make synth` at
$FLOW_HOME with flow/config.mk, the netlist 1_2_yosys.v that the flow bench goes on to place
and route) and the same three runs on that netlist with the kit's cell models (-DFUNCTIONAL,
unit delays), without the flop watch (the netlist has other names).

Each check is compared with the value that the logic's header (rtl/athalf_ctrl.sv, Sequence)
says it must have (EXPECT below, with the sequencer's state, which the flop watch prints):
the search's trials 8, 4, 2, 1 and the fifth window on code 0 ending in FAIL on band 0 with
cal_fail for an idle fb (every count 0, COUNT -128); the trials 8, 12, 14, 15, TRACK on band
15 and LOCKED for fb at the locked rate with pok high (every count its nominal, COUNT 0);
TRACK without lock, three TRACK time-outs and FAIL on band 15 with pok low. The flop watch
reports every flop of the logic that holds x or z at any time from the first release to the
end (not at instants). An output bit is unknown when it reads x or z at any check.

Reset values: the flop watch prints every flop's value 50 ns after each fall of rst_n and
0.5 ns after each rise (before any clock edge), four snapshots a phase, and each is compared
with the bench's table RESET_VALUES (width and value, the header's reset state). The RTL's
flops are read from the simulated design's source (rtl_flops: what its always_ff blocks and
tasks assign with <=, those of its submodules' instances under the instance's name): a flop
there that the table lacks, a table entry that the RTL does not assign, a flop that prints no
value at a snapshot (not in the watch's list), a width not the table's or a garbled snapshot
line is an Error line and a non-zero exit, never a pass. tests/test_resetbench.py holds the
table's values to the RTL's reset branches.

Figures (logic simulation, no process corner):
  unknown_idle, unknown_toggle, unknown_nopok   output bits unknown in each phase (of 20), RTL
  netlist_unknown_PHASE                          the same on the synthesised netlist
  unknown_outputs_rtl, unknown_outputs_netlist   their sums
  unknown_outputs   the two sums added: the row "reset" of the specification's limits wants 0
  checks, netlist_checks   check lines read (4 a check time), RTL and netlist
  wrong_values      bits (and states) that read 0 or 1 where the header gives the other, RTL
  unknown_values    bits that read x or z where the header gives a value, RTL
  netlist_wrong_values, netlist_unknown_values   the same on the netlist (outputs only)
  unknown_flops     flops seen x or z after the first release (of flops_watched)
  flops_watched     flops in the watch
  reset_flops       the RTL's flops, each in the table
  reset_values_checked   flop values compared with the table (flops x 4 snapshots x 3 phases)
  wrong_reset_values     of those, values of 0 and 1 that are not the table's
  unknown_reset_values   values with an x or z bit
  cpu_s             CPU seconds of the simulations and the synthesis (iverilog, vvp, make, yosys)
  synth_s, synth_cpu_s   the synthesis's wall and CPU seconds
A wrong value (an output, a state, or a flop's reset value, of the RTL; an output of the
netlist) is printed with its phase and time on a line starting `Error`, so that the run is
void (no figure for the row), when no output of the same run (RTL or netlist) was unknown in
its phase; in a phase where one was, on a comment line beside the unknown values, which fail
the row through unknown_outputs (and wrong_values, netlist_wrong_values, wrong_reset_values
count it either way). An unknown output value is printed with its time on a comment line:
unknown_outputs counts it and fails the row. An unknown flop, after the release or in a
snapshot, is printed likewise: on a line starting `Error` when no output was unknown in its
phase (an x that stays inside the logic), else on a comment line beside the unknown outputs.
Why a wrong value beside unknown outputs does not void the run: a register left out of the
reset reads x after the first reset and keeps its last value through the second, a wrong
value that follows from the same unknown; a void run gives the row no figure, and signoff's
faults check counts only a row that a planted fault takes from pass to fail, not one it
leaves unmeasured (a copy of the logic with tests/faults/logic_reset_count.patch, its wrong
values printed as Error lines: `signoff run signoff/athalf.toml --only faults` with that one
fault, "no item of spec:reset went from pass to fail (error reset: 1 of 1 runs gave no
value)"). Either way the row fails: by its figure, or with no figure. A wrong reset value
with every output right (tests/faults/logic_reset_losses.patch: losses reset to 2) is an
Error: that run is void. Exits non-zero with a line starting `Error` when iverilog, vvp,
make, $FLOW_HOME or the kit's cell models ($PDK_ROOT) are missing, a compile, the synthesis or
a run fails, or a run gives no result (no check line, a garbled one, a check at a time the
schedule does not have, no DONE line, a reset snapshot missing or garbled).
"""
import os
import re
import resource
import shutil
import subprocess
import time
from dataclasses import dataclass, replace
from pathlib import Path

from .corners import ROOT

DESIGN = [ROOT / "rtl" / "athalf_ctrl.sv"]
BENCH = ROOT / "rtl" / "tb" / "athalf_ctrl_reset_tb.sv"
WATCH = ROOT / "rtl" / "tb" / "athalf_ctrl_flops.sv"
OUTPUTS = (["bias_en", "hold"] + [f"band[{k}]" for k in (3, 2, 1, 0)]
           + [f"trim[{k}]" for k in (2, 1, 0)] + ["dcc_en", "lock", "cal_fail"]
           + [f"reg_rdata[{k}]" for k in range(7, -1, -1)])
PHASES = ("idle", "toggle", "nopok")
REGISTERS = ("CTRL", "TRIM", "STATUS", "COUNT")     # reg_addr 0..3
# the sequencer's states as rtl/athalf_ctrl.sv encodes them (state_t)
STATES = {"BIAS": 0, "PARK": 1, "SETTLE": 2, "WINDOW": 3, "TRACK": 4, "LOCKED": 5, "FAIL": 6}
_CHECK = re.compile(r"^CHECK\s+(\w+)\s+([-+0-9.eE]+)\s+([0-3])\s+(\S+)\s*$")
_STATE = re.compile(r"^STATE\s+(\w+)\s+([-+0-9.eE]+)\s+(\d+)\s*$")
_XFLOP = re.compile(r"^XFLOP\s+([-+0-9.eE]+)\s+(\S+)\s+(\S+)\s*$")
_WATCH = re.compile(r"^WATCH\s+(\d+)\s*$")
_RFLOP = re.compile(r"^RFLOP\s+(\w+)\s+([-+0-9.eE]+)\s+(reset|release)\s+(\S+)\s+([01xzXZ]+)\s*$")
WATCH_PREFIX = "athalf_ctrl_reset_tb.dut."
# The synthesised netlist: the flow's synthesis alone (OpenROAD-flow-scripts' `synth`, Yosys
# with read_slang, flow/config.mk), simulated with the kit's cell models.
FLOW_CONFIG = ROOT / "flow" / "config.mk"
NETLIST = "1_2_yosys.v"
CELL_MODELS = ("sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v",
               "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v")
NETLIST_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")

# The reset value of every flop of rtl/athalf_ctrl.sv, as the flop watch names it below
# athalf_ctrl_reset_tb.dut: (width, value). The header's Sequence: reset holds BIAS's values
# (state BIAS, its wait T_BIAS - 1 = 49 cycles to go, bias_en low, hold high, band 8), the
# search's first trial bit 3, TRIM 3'b100, every count, flag and register else 0. A flop that
# the RTL assigns and this table does not list fails the run (check_flop_names), and so does
# a listed flop that the RTL does not assign; tests/test_resetbench.py holds these values to
# the RTL's reset branches.
RESET_VALUES = {
    "rsync": (2, 0), "pok1": (1, 0), "pok2": (1, 0), "ph_cnt": (5, 0), "ph_run": (1, 0),
    "ph_sync": (2, 0),
    "ovr_en": (1, 0), "bypass": (1, 0), "ovr_band": (4, 0), "trim_q": (3, 0b100),
    "state": (3, 0), "tmr": (8, 49), "start": (8, 0), "sstart": (10, 0), "last": (8, 0),
    "code": (4, 0), "band_q": (4, 8), "bitn": (2, 3), "zcheck": (1, 0), "best": (10, 0),
    "kept": (1, 0), "above": (10, 0), "failed": (1, 0), "pgood": (1, 0), "pd": (2, 0),
    "fok": (1, 0), "slip": (5, 0), "sact": (1, 0), "twin": (5, 0), "tries": (2, 0),
    "losses": (2, 0), "held": (5, 0), "bias_q": (1, 0), "hold_q": (1, 1), "lock_q": (1, 0),
    "dcc_q": (1, 0), "fail_q": (1, 0), "resume": (1, 0), "conf": (6, 0),
    "ctog": (1, 0), "rl_s": (3, 0), "rl_cnt": (3, 0), "rl_back": (3, 0), "rl_f": (1, 0),
    "rl_sync": (2, 0b11), "rl_arm": (1, 0),
    **{f"{unit}.{name}": (width, 0) for unit, w in (("u_fb50", 8), ("u_fb200", 10))
       for name, width in (("fsync", 2), ("bin", w), ("gray", w), ("wrap", 1), ("g1", w),
                           ("g2", w))},
}


class ResetError(RuntimeError):
    pass


# ----------------------------------------------------------------------------- the expected

@dataclass(frozen=True)
class Expect:
    """What the logic's header says at a check: the state, the outputs, COUNT."""
    state: str
    bias_en: int
    hold: int
    band: int
    dcc_en: int
    lock: int
    cal_fail: int
    count: int              # the COUNT register, as a byte
    trim: int = 0b100       # TRIM's reset value, never written here
    ctrl: int = 0x00        # CTRL's reset value, never written here

    def registers(self):
        status = (self.band << 4) | (self.hold << 3) | (self.dcc_en << 2) | (self.cal_fail << 1) | self.lock
        return (self.ctrl, self.trim, status, self.count)

    def bits(self, addr):
        """The 20 characters of a check line at register address ADDR."""
        value = ((self.bias_en << 19) | (self.hold << 18) | (self.band << 14) | (self.trim << 11)
                 | (self.dcc_en << 10) | (self.lock << 9) | (self.cal_fail << 8)
                 | self.registers()[addr])
        return format(value, "020b")


# The header's Sequence: reset holds BIAS's values with bias_en low, hold high, band 8; each
# search window's count less 256 goes to COUNT when the window ends (an idle fb counts 0:
# -256, saturated to -128, 0x80; fb at 200 MHz counts 256: 0); a lock window's count less 32
# (fb50 at 50 MHz: 0).
RESET = Expect("BIAS", bias_en=0, hold=1, band=8, dcc_en=0, lock=0, cal_fail=0, count=0)
BIAS = replace(RESET, bias_en=1)
PARK = replace(BIAS, state="PARK")
IDLE_COUNT = 0x80


def trial(band, count):
    return replace(BIAS, state="WINDOW", band=band, count=count)


TRACK15 = replace(BIAS, state="TRACK", hold=0, band=15)
LOCKED15 = replace(TRACK15, state="LOCKED", dcc_en=1, lock=1)
PARK15 = replace(PARK, band=15)


def fail(band, count):
    return replace(BIAS, state="FAIL", band=band, cal_fail=1, count=count)


# (us after the release, expected) for each phase; the checks during the two resets and 0.1 us
# after the second release are added by schedule()
AFTER_RELEASE = {
    "idle": [(0.1, BIAS), (1.5, PARK), (3.0, trial(8, 0)), (4.2, trial(4, IDLE_COUNT)),
             (7.0, trial(1, IDLE_COUNT)), (8.2, trial(0, IDLE_COUNT)), (10.0, fail(0, IDLE_COUNT)),
             (12.0, fail(0, IDLE_COUNT))],
    "toggle": [(0.1, BIAS), (1.5, PARK), (3.0, trial(8, 0)), (4.2, trial(12, 0)), (7.0, trial(15, 0)),
               (8.2, TRACK15), (10.0, LOCKED15), (12.0, LOCKED15)],
    "nopok": [(0.1, BIAS), (1.5, PARK), (3.0, trial(8, 0)), (4.2, trial(12, 0)), (7.0, trial(15, 0)),
              (8.2, TRACK15), (10.0, TRACK15), (12.0, TRACK15), (18.5, PARK15), (30.0, TRACK15),
              (53.0, fail(15, 0))],
}


def schedule(phase):
    """The check times of PHASE as the bench makes them: a list of (time_ns, label, Expect),
    time_ns that of the check's first line (one line a nanosecond, addresses 0 to 3)."""
    if phase not in AFTER_RELEASE:
        raise ResetError(f"no schedule for phase {phase!r}")
    out = []
    t = 95.0 + 100.0                       # rst_n low at 95 ns, first check 100 ns later
    out.append((t + 1, "reset", RESET))
    t += 4 + 96
    out.append((t + 1, "reset", RESET))
    release = t + 4                        # released after the second check
    for t_us, want in AFTER_RELEASE[phase]:
        t = release + 1000.0 * t_us
        out.append((t + 1, f"{t_us:g} us", want))
    t += 4 + 100 + 100                     # rst_n low again 100 ns later, a check 100 ns on
    out.append((t + 1, "second reset", RESET))
    release = t + 4 + 96
    out.append((release + 100.0 + 1, "0.1 us after the second release", BIAS))
    return out


# ----------------------------------------------------------------------------- parsing

class PhaseResult(list):
    """The check lines of one run, a list of (time_ns, addr, bits), with the flop watch's
    lines: states (a list of (time_ns, state number), or None without the watch), xflops (a
    list of (time_ns, name, value)), watched (the number of flops watched, or None) and
    rflops (the reset-value snapshots, a list of (time_ns, kind, name, value), kind reset or
    release)."""

    def __init__(self, checks=(), states=None, xflops=(), watched=None, rflops=()):
        super().__init__(checks)
        self.states = states
        self.xflops = list(xflops)
        self.watched = watched
        self.rflops = list(rflops)


def parse(log, phase):
    """The lines of one run's LOG: a PhaseResult.

    Raises ResetError when the run gave no result: no check line, a garbled one (not 20
    characters of 0, 1, x, z), one of another phase, a garbled STATE, XFLOP or WATCH line,
    or no `DONE phase` line.
    """
    checks, states, xflops, rflops = [], [], [], []
    watched = None
    done = False
    for line in log.splitlines():
        if line.startswith("CHECK"):
            match = _CHECK.match(line)
            if not match:
                raise ResetError(f"garbled check line: {line!r}")
            name, t, addr, bits = match.groups()
            bits = bits.lower()
            if name != phase:
                raise ResetError(f"check line of phase {name}, expected {phase}: {line!r}")
            if len(bits) != len(OUTPUTS) or set(bits) - set("01xz"):
                raise ResetError(f"check line with {len(bits)} bits, not {len(OUTPUTS)} of 0/1/x/z: "
                                 f"{line!r}")
            checks.append((float(t), int(addr), bits))
        elif line.startswith("STATE"):
            match = _STATE.match(line)
            if not match or match[1] != phase:
                raise ResetError(f"garbled state line (phase {phase}): {line!r}")
            states.append((float(match[2]), int(match[3])))
        elif line.startswith("XFLOP"):
            match = _XFLOP.match(line)
            if not match:
                raise ResetError(f"garbled flop line: {line!r}")
            xflops.append((float(match[1]), match[2], match[3]))
        elif line.startswith("RFLOP"):
            match = _RFLOP.match(line)
            if not match or match[1] != phase:
                raise ResetError(f"garbled reset-value line (phase {phase}): {line!r}")
            rflops.append((float(match[2]), match[3], match[4], match[5].lower()))
        elif line.startswith("WATCH"):
            match = _WATCH.match(line)
            if not match:
                raise ResetError(f"garbled watch line: {line!r}")
            watched = int(match[1])
        elif line.strip() == f"DONE {phase}":
            done = True
    if not checks:
        raise ResetError(f"run {phase} printed no check line")
    if not done:
        raise ResetError(f"run {phase} did not finish (no DONE line)")
    if watched is None and (states or xflops or rflops):
        raise ResetError(f"run {phase} printed flop watch lines without its WATCH line")
    return PhaseResult(checks, states if watched is not None else None, xflops, watched, rflops)


def unknown_bits(checks):
    """Names of the output bits that read x or z in any of CHECKS (as returned by parse)."""
    found = set()
    for _, _, bits in checks:
        for name, bit in zip(OUTPUTS, bits):
            if bit in "xz":
                found.add(name)
    return sorted(found, key=OUTPUTS.index)


def _field_names(addr):
    return OUTPUTS[:12] + [f"{REGISTERS[addr]}[{k}]" for k in range(7, -1, -1)]


def wrong_values(phase, checks):
    """The values of PHASE's CHECKS (a PhaseResult) that are not the header's: a list of
    (time_ns, what, read, expected), each bit a line; with the flop watch, the state too.
    Raises ResetError when the checks do not follow the schedule (count or times)."""
    plan = schedule(phase)
    if len(checks) != 4 * len(plan):
        raise ResetError(f"run {phase} printed {len(checks)} check lines, not {4 * len(plan)}")
    wrong = []
    for k, (t0, label, want) in enumerate(plan):
        for addr in range(4):
            t, a, bits = checks[4 * k + addr]
            if abs(t - (t0 + addr)) > 0.05 or a != addr:
                raise ResetError(f"run {phase}: check line {4 * k + addr} at {t} ns address {a}, "
                                 f"the schedule's at {t0 + addr} ns address {addr} ({label})")
            expected = want.bits(addr)
            for name, got, exp in zip(_field_names(addr), bits, expected):
                # an output bit is judged at address 0 only; a register's bits at its address
                if name in OUTPUTS[:12] and addr:
                    continue
                if got != exp:
                    wrong.append((t, f"{name} ({label}, state {want.state})", got, exp))
    if checks.states is not None:
        if len(checks.states) < len(plan):
            raise ResetError(f"run {phase} printed {len(checks.states)} state lines, "
                             f"not {len(plan)}")
        for (t0, label, want), (t, got) in zip(plan, checks.states):
            if got != STATES[want.state]:
                names = {v: n for n, v in STATES.items()}
                wrong.append((t, f"state ({label})", names.get(got, str(got)), want.state))
    return wrong


# ----------------------------------------------------------------------------- reset values

def assigned_flops(text, module):
    """The names that MODULE's always_ff blocks and tasks assign with <= in TEXT (a set).
    Raises ResetError when TEXT has no such module."""
    found = re.search(rf"^module {module}\b.*?^endmodule", text, re.S | re.M)
    if not found:
        raise ResetError(f"no module {module} in the design")
    # a nonblocking assignment starts a statement: after a line's start, ';', begin, else or an
    # if's ')'; a comparison '<=' stands inside an expression
    return set(re.findall(r"(?:^|;|\bbegin\b|\belse\b|\))\s*(\w+)\s*(?:\[[^\]]*\]\s*)?<=",
                          found[0], re.M))


def rtl_flops(text, top="athalf_ctrl"):
    """Every flop of TOP in TEXT (the design's sources), by its name below TOP as the flop
    watch gives it: TOP's own, and those of each instance of a module that TEXT defines,
    prefixed with the instance's name (u_fb50.bin). A sorted list."""
    body = re.search(rf"^module {top}\b.*?^endmodule", text, re.S | re.M)
    if not body:
        raise ResetError(f"no module {top} in the design")
    names = set(assigned_flops(text, top))
    for module in set(re.findall(r"^module\s+(\w+)", text, re.M)) - {top}:
        for unit in re.findall(rf"\b{module}\s*(?:#\s*\((?:[^()]|\([^()]*\))*\))?\s*(\w+)\s*\(",
                               body[0]):
            names |= {f"{unit}.{name}" for name in rtl_flops(text, module)}
    return sorted(names)


def check_flop_names(flops):
    """Raises ResetError unless RESET_VALUES lists exactly the flops FLOPS (the RTL's)."""
    unlisted = sorted(set(flops) - set(RESET_VALUES))
    stale = sorted(set(RESET_VALUES) - set(flops))
    if unlisted:
        raise ResetError(f"the RTL's flops {', '.join(unlisted)} have no reset value in the bench's "
                         "table (athalf/resetbench.py, RESET_VALUES)")
    if stale:
        raise ResetError(f"the bench's table of reset values lists {', '.join(stale)}, which the "
                         "RTL does not assign")


def snapshots(phase):
    """The reset-value snapshots of PHASE as the flop watch takes them: a list of (time_ns,
    kind, label), 50 ns after each fall of rst_n and 0.5 ns after each rise."""
    plan = schedule(phase)
    # each reset's check comes 100 ns after rst_n falls, the check after each release 100 ns
    # after it (the checks' times are those of their first lines, 1 ns in)
    fall1, rise1 = 95.0, plan[2][0] - 1 - 100
    fall2, rise2 = plan[-2][0] - 1 - 100, plan[-1][0] - 1 - 100
    return [(fall1 + 50, "reset", "reset"), (rise1 + 0.5, "release", "release"),
            (fall2 + 50, "reset", "second reset"), (rise2 + 0.5, "release", "second release")]


def wrong_resets(phase, res, flops):
    """The flop values of PHASE's run RES (a PhaseResult with the flop watch) that are not the
    reset values of RESET_VALUES: a list of (time_ns, what, read, expected), read and expected
    as binary strings. FLOPS: the RTL's flops, each of which must print one value at every
    snapshot. Raises ResetError for a snapshot line at a time or of a kind that the schedule
    does not have, a flop printed twice, missing or unknown to the RTL, or a width that is not
    the table's."""
    plan = snapshots(phase)
    seen = {k: {} for k in range(len(plan))}
    for t, kind, name, bits in res.rflops:
        k = next((k for k, (t0, kind0, _) in enumerate(plan) if abs(t - t0) < 0.05), None)
        if k is None or plan[k][1] != kind:
            raise ResetError(f"run {phase}: reset-value line at {t} ns ({kind}), not a snapshot of "
                             "the schedule")
        if not name.startswith(WATCH_PREFIX):
            raise ResetError(f"run {phase}: reset-value line for {name}, outside {WATCH_PREFIX}")
        name = name[len(WATCH_PREFIX):]
        if name in seen[k]:
            raise ResetError(f"run {phase}: flop {name} printed twice at {t} ns")
        seen[k][name] = bits
    wrong = []
    for k, (t0, _, label) in enumerate(plan):
        missing = sorted(set(flops) - set(seen[k]))
        extra = sorted(set(seen[k]) - set(flops))
        if missing:
            raise ResetError(f"run {phase}: the flop watch printed no value at {t0} ns ({label}) for "
                             f"{', '.join(missing)} (rtl/tb/athalf_ctrl_flops.sv lists it?)")
        if extra:
            raise ResetError(f"run {phase}: the flop watch printed {', '.join(extra)}, which the RTL "
                             "does not assign")
        for name in flops:
            if name not in RESET_VALUES:
                raise ResetError(f"flop {name} has no reset value in the bench's table")
            width, value = RESET_VALUES[name]
            bits = seen[k][name]
            if len(bits) != width:
                raise ResetError(f"run {phase}: flop {name} printed {len(bits)} bits, the table "
                                 f"gives {width}")
            expected = format(value, f"0{width}b")
            if bits != expected:
                wrong.append((t0, f"flop {name} ({label})", bits, expected))
    return wrong


def judge_resets(results):
    """The reset values of RESULTS (the RTL's, with the flop watch) against RESET_VALUES: a list
    of (phase, time_ns, what, read, expected). Raises ResetError when the table and the RTL's
    flops (results.flops) differ, or a snapshot is missing or garbled (wrong_resets)."""
    flops = getattr(results, "flops", None)
    if not flops:
        raise ResetError("no flops read from the RTL: its reset values can't be checked")
    check_flop_names(flops)
    wrong = []
    for phase in PHASES:
        if phase not in results or results[phase].watched is None:
            raise ResetError(f"run {phase} has no flop watch")
        wrong += [(phase, *w) for w in wrong_resets(phase, results[phase], flops)]
    return wrong


# ----------------------------------------------------------------------------- running

def tool(name, what="Icarus Verilog"):
    path = shutil.which(name)
    if not path:
        raise ResetError(f"{name} is not on PATH ({what} is needed)")
    return path


def children_cpu():
    """CPU seconds (user and system) of this process's finished children so far."""
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    return use.ru_utime + use.ru_stime


def run(folder, design=None, options=(), watch=None):
    """Compile and run every phase in FOLDER; returns {phase: PhaseResult}.

    DESIGN: the sources of athalf_ctrl (default rtl/athalf_ctrl.sv), such as a gate netlist and
    its cell models; OPTIONS: more iverilog options (defines) for them. WATCH: compile the flop
    watch (rtl/tb/athalf_ctrl_flops.sv, the RTL's own flop names) beside the bench; by default
    for the RTL alone. The results' attribute cpu_s holds the simulators' CPU seconds.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if watch is None:
        watch = design is None
    sources = [str(Path(p).resolve()) for p in (design or DESIGN)] + [str(BENCH)]
    if watch:
        sources.append(str(WATCH))
    image = folder / "reset_tb.vvp"
    cpu0 = children_cpu()
    done = subprocess.run([tool("iverilog"), "-g2012", *options, "-o", str(image)] + sources,
                          capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise ResetError(f"iverilog failed (exit {done.returncode}): {(done.stdout + done.stderr)[-400:]}")
    results = Results()
    for phase in PHASES:
        done = subprocess.run([tool("vvp"), "-n", str(image), f"+fb={phase}"], cwd=folder,
                              capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"vvp_{phase}.log").write_text(log)
        if done.returncode != 0:
            raise ResetError(f"vvp +fb={phase} failed (exit {done.returncode}): {log[-400:]}")
        results[phase] = parse(log, phase)
        if watch and results[phase].watched is None:
            raise ResetError(f"run {phase} printed no WATCH line: the flop watch did not run")
        want = 4 * len(schedule(phase))
        if len(results[phase]) != want:
            raise ResetError(f"run {phase} printed {len(results[phase])} check lines, not {want}")
    results.cpu_s = children_cpu() - cpu0
    if watch:
        results.flops = rtl_flops("\n".join(Path(p).read_text() for p in (design or DESIGN)))
    return results


class Results(dict):
    """{phase: PhaseResult}, with cpu_s and, with the flop watch, flops (the RTL's flops)."""
    cpu_s = 0.0
    flops = None


def cell_models():
    """The kit's cell models for a gate netlist (sky130_fd_sc_hd's Verilog, under $PDK_ROOT)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ResetError("PDK_ROOT is not set: the kit's cell models can't be found")
    paths = [Path(root, model) for model in CELL_MODELS]
    for path in paths:
        if not path.is_file():
            raise ResetError(f"missing cell model {path}")
    return paths


def synthesise(folder, design=None):
    """The flow's synthesis alone (OpenROAD-flow-scripts at $FLOW_HOME, `make synth` with
    flow/config.mk, the design's sources as VERILOG_FILES) in FOLDER: the netlist's path."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise ResetError("FLOW_HOME is not set (OpenROAD-flow-scripts): the netlist can't be made")
    folder = Path(folder).resolve()
    work = folder / "work"
    if work.exists():
        shutil.rmtree(work)
    folder.mkdir(parents=True, exist_ok=True)
    sources = " ".join(str(Path(p).resolve()) for p in (design or DESIGN))
    command = [tool("make", "the flow's synthesis"), "-C", home, f"DESIGN_CONFIG={FLOW_CONFIG}",
               f"WORK_HOME={work}", f"VERILOG_FILES={sources}", "synth"]
    # Yosys's abc hangs where TMPDIR is long (flow/run.sh)
    done = subprocess.run(command, capture_output=True, text=True, env={**os.environ, "TMPDIR": "/tmp"})
    (folder / "synth.log").write_text(done.stdout + done.stderr)
    found = sorted(work.glob(f"results/**/{NETLIST}"))
    if done.returncode != 0 or len(found) != 1:
        raise ResetError(f"synthesis failed (exit {done.returncode}, {len(found)} netlists): "
                         f"{(done.stdout + done.stderr)[-400:]}")
    return found[0]


def figures(results):
    """The bench's unknown-output figures from the parsed RESULTS of every phase."""
    fig = {}
    for phase in PHASES:
        if phase not in results:
            raise ResetError(f"no result for phase {phase}")
        fig[f"unknown_{phase}"] = len(unknown_bits(results[phase]))
    fig["unknown_outputs"] = sum(fig[f"unknown_{p}"] for p in PHASES)
    fig["checks"] = sum(len(results[p]) for p in PHASES)
    return fig


def judge(results):
    """Wrong values and unknown flops of RESULTS (the RTL's, with the flop watch):
    (list of (phase, time_ns, what, read, expected), list of (phase, time_ns, flop, value),
    flops watched)."""
    wrong, flops = [], []
    watched = None
    for phase in PHASES:
        if phase not in results:
            raise ResetError(f"no result for phase {phase}")
        res = results[phase]
        if res.watched is None or res.states is None:
            raise ResetError(f"run {phase} has no flop watch")
        watched = res.watched
        wrong += [(phase, *w) for w in wrong_values(phase, res)]
        flops += [(phase, *x) for x in res.xflops]
    return wrong, flops, watched


def _report(text, beside):
    """TEXT as a comment beside the unknown outputs of its phase (BESIDE: that note), else as
    an Error line that voids the run."""
    print(f"# {text} ({beside})" if beside else f"Error: reset: {text}")


ORDER = (*(f"unknown_{p}" for p in PHASES), *(f"netlist_unknown_{p}" for p in PHASES),
         "unknown_outputs_rtl", "unknown_outputs_netlist", "unknown_outputs", "checks",
         "netlist_checks", "wrong_values", "unknown_values", "netlist_wrong_values",
         "netlist_unknown_values", "unknown_flops", "flops_watched", "reset_flops",
         "reset_values_checked", "wrong_reset_values", "unknown_reset_values")


def main(folder, argv=()):
    start = time.time()
    folder = Path(folder)
    try:
        results = run(folder)
        fig = figures(results)
        wrong, flops, watched = judge(results)
        resets = judge_resets(results)
        models = cell_models()
        cpu0, t0 = children_cpu(), time.time()
        netlist = synthesise(folder / "synth")
        synth_cpu, synth_s = children_cpu() - cpu0, time.time() - t0
        gates = run(folder / "netlist", [netlist, *models], NETLIST_DEFINES)
        fig_n = figures(gates)
        wrong_n = [(phase, *w) for phase in PHASES for w in wrong_values(phase, gates[phase])]
    except ResetError as error:
        print(f"Error: reset: {error}")
        return 1
    for phase in PHASES:
        names = unknown_bits(results[phase])
        print(f"# phase {phase}: unknown after reset: {', '.join(names) if names else 'none'}")
    for phase in PHASES:
        names = unknown_bits(gates[phase])
        print(f"# netlist, phase {phase}: unknown after reset: {', '.join(names) if names else 'none'}")
    known = [w for w in wrong if w[3] in "01"]
    unknown = [w for w in wrong if w[3] not in "01"]
    for phase, t, what, got, exp in known:
        _report(f"phase {phase} at {t:.1f} ns: {what} reads {got}, expected {exp}",
                fig[f"unknown_{phase}"] and "wrong beside the unknown outputs")
    for phase, t, what, got, exp in unknown:
        print(f"# phase {phase} at {t:.1f} ns: {what} reads {got}, expected {exp} (unknown_outputs)")
    for phase, t, what, got, exp in wrong_n:
        text = f"netlist, phase {phase} at {t:.1f} ns: {what} reads {got}, expected {exp}"
        if got not in "01":
            print(f"# {text} (unknown_outputs)")
        else:
            _report(text, fig_n[f"unknown_{phase}"] and "wrong beside the unknown outputs")
    for phase, t, what, got, exp in resets:
        _report(f"phase {phase} at {t:.1f} ns: {what} reads {got}, expected {exp}",
                fig[f"unknown_{phase}"] and "beside the unknown outputs")
    seen = set()
    for phase, t, name, value in flops:
        if (phase, name) not in seen:
            seen.add((phase, name))
            _report(f"phase {phase}: flop {name} unknown ({value}) at {t:.1f} ns after the release",
                    fig[f"unknown_{phase}"] and "beside the unknown outputs")
    for phase in PHASES:
        fig[f"netlist_unknown_{phase}"] = fig_n[f"unknown_{phase}"]
    fig["unknown_outputs_rtl"] = fig["unknown_outputs"]
    fig["unknown_outputs_netlist"] = fig_n["unknown_outputs"]
    fig["unknown_outputs"] = fig["unknown_outputs_rtl"] + fig["unknown_outputs_netlist"]
    fig["netlist_checks"] = fig_n["checks"]
    fig["wrong_values"] = len(known)
    fig["unknown_values"] = len(unknown)
    fig["netlist_wrong_values"] = sum(1 for w in wrong_n if w[3] in "01")
    fig["netlist_unknown_values"] = sum(1 for w in wrong_n if w[3] not in "01")
    fig["unknown_flops"] = len({name for _, _, name, _ in flops})
    fig["flops_watched"] = watched
    fig["reset_flops"] = len(results.flops)
    fig["reset_values_checked"] = sum(len(snapshots(p)) for p in PHASES) * len(results.flops)
    fig["wrong_reset_values"] = sum(1 for w in resets if set(w[3]) <= set("01"))
    fig["unknown_reset_values"] = sum(1 for w in resets if not set(w[3]) <= set("01"))
    for name in ORDER:
        print(f"{name} = {fig[name]}")
    print(f"cpu_s = {results.cpu_s + synth_cpu + gates.cpu_s:.2f}")
    print(f"synth_s = {synth_s:.2f}")
    print(f"synth_cpu_s = {synth_cpu:.2f}")
    print(f"wall_s = {time.time() - start:.2f}")
    return 0

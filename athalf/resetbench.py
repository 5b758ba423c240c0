"""Bench `reset`: the logic's reset test in Icarus (the specification, section "Check").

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

Each check is compared with the value that the logic's header (rtl/athalf_ctrl.sv, Sequence)
says it must have (EXPECT below, with the sequencer's state, which the flop watch prints):
the search's trials 8, 4, 2, 1 and the fifth window on code 0 ending in FAIL on band 0 with
cal_fail for an idle fb (every count 0, COUNT -128); the trials 8, 12, 14, 15, TRACK on band
15 and LOCKED for fb at the locked rate with pok high (every count its nominal, COUNT 0);
TRACK without lock, three TRACK time-outs and FAIL on band 15 with pok low. The flop watch
reports every flop of the logic that holds x or z at any time from the first release to the
end (not at instants). An output bit is unknown when it reads x or z at any check.

Figures (logic simulation, no process corner):
  unknown_idle, unknown_toggle, unknown_nopok   output bits unknown in each phase (of 20)
  unknown_outputs   their sum: the row "reset" of the specification's limits wants 0
  checks            check lines read (4 a check time)
  wrong_values      bits (and states) that read 0 or 1 where the header gives the other
  unknown_values    bits that read x or z where the header gives a value
  unknown_flops     flops seen x or z after the first release (of flops_watched)
  flops_watched     flops in the watch
  cpu_s             the simulations' CPU seconds (iverilog and vvp)
A wrong value is printed with its phase and time on a line starting `Error`, so that the
run is void (no figure for the row), when no output was unknown in its phase; in a phase
where one was, on a comment line beside the unknown values, which fail the row through
unknown_outputs (and wrong_values counts it either way). An unknown value is printed with
its time on a comment line: unknown_outputs counts it and fails the row. An unknown flop is
printed likewise: on a line starting `Error` when no output was unknown in its phase (an x
that stays inside the logic), else on a comment line beside the unknown outputs.
Why a wrong value beside unknown outputs does not void the run: a register left out of the
reset reads x after the first reset and keeps its last value through the second, a wrong
value that follows from the same unknown; a void run gives the row no figure, and signoff's
faults check counts only a row that a planted fault takes from pass to fail, not one it
leaves unmeasured (a copy of the logic with tests/faults/logic_reset_count.patch, its wrong
values printed as Error lines: `signoff run signoff/athalf.toml --only faults` with that one
fault, "no item of spec:reset went from pass to fail (error reset: 1 of 1 runs gave no
value)"). Either way the row fails: by its figure, or with no figure. Exits non-zero with a line
starting `Error` when iverilog or vvp is missing, a compile or a run fails, or a run gives
no result (no check line, a garbled one, a check at a time the schedule does not have, no
DONE line).
"""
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
    list of (time_ns, name, value)) and watched (the number of flops watched, or None)."""

    def __init__(self, checks=(), states=None, xflops=(), watched=None):
        super().__init__(checks)
        self.states = states
        self.xflops = list(xflops)
        self.watched = watched


def parse(log, phase):
    """The lines of one run's LOG: a PhaseResult.

    Raises ResetError when the run gave no result: no check line, a garbled one (not 20
    characters of 0, 1, x, z), one of another phase, a garbled STATE, XFLOP or WATCH line,
    or no `DONE phase` line.
    """
    checks, states, xflops = [], [], []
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
    if watched is None and (states or xflops):
        raise ResetError(f"run {phase} printed flop watch lines without its WATCH line")
    return PhaseResult(checks, states if watched is not None else None, xflops, watched)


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


# ----------------------------------------------------------------------------- running

def tool(name):
    path = shutil.which(name)
    if not path:
        raise ResetError(f"{name} is not on PATH (Icarus Verilog is needed)")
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
    return results


class Results(dict):
    """{phase: PhaseResult}, with cpu_s."""
    cpu_s = 0.0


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


def main(folder, argv=()):
    start = time.time()
    try:
        results = run(folder)
        fig = figures(results)
        wrong, flops, watched = judge(results)
    except ResetError as error:
        print(f"Error: reset: {error}")
        return 1
    for phase in PHASES:
        names = unknown_bits(results[phase])
        print(f"# phase {phase}: unknown after reset: {', '.join(names) if names else 'none'}")
    known = [w for w in wrong if w[3] in "01"]
    unknown = [w for w in wrong if w[3] not in "01"]
    for phase, t, what, got, exp in known:
        text = f"phase {phase} at {t:.1f} ns: {what} reads {got}, expected {exp}"
        if fig[f"unknown_{phase}"]:
            print(f"# {text} (wrong beside the unknown outputs)")
        else:
            print(f"Error: reset: {text}")
    for phase, t, what, got, exp in unknown:
        print(f"# phase {phase} at {t:.1f} ns: {what} reads {got}, expected {exp} (unknown_outputs)")
    seen = set()
    for phase, t, name, value in flops:
        if (phase, name) not in seen:
            seen.add((phase, name))
            text = f"phase {phase}: flop {name} unknown ({value}) at {t:.1f} ns after the release"
            if fig[f"unknown_{phase}"]:
                print(f"# {text} (beside the unknown outputs)")
            else:
                print(f"Error: reset: {text}")
    fig["wrong_values"] = len(known)
    fig["unknown_values"] = len(unknown)
    fig["unknown_flops"] = len({name for _, _, name, _ in flops})
    fig["flops_watched"] = watched
    for name in [f"unknown_{p}" for p in PHASES] + ["unknown_outputs", "checks", "wrong_values",
                                                     "unknown_values", "unknown_flops", "flops_watched"]:
        print(f"{name} = {fig[name]}")
    print(f"cpu_s = {results.cpu_s:.2f}")
    print(f"wall_s = {time.time() - start:.2f}")
    return 0

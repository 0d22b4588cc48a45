"""Trim search and drift bench on the DAC and ring, run by signoff as a command bench."""

import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import ring_sweep  # noqa: E402
import search  # noqa: E402

TRIM_TEMP = 27

# "msb" times MSB from the counter's kit cells at transistor level. "q0" times the same 32
# periods at Q0 of the ring alone (rising edges 32 to 64 after the enable), to compare the two.
TIMING = os.environ.get("TRIM_TIMING", "msb")

PRESET_END = 1.0e-9
ENABLE_AT = 1.5e-9
FIRST_GUESS = 5e-9            # longer than any period met at the first code, drawn core at ss_cold included
START_UP = 8e-9
MARGIN = 1.5                  # stop time past the expected edge, which autostop makes free
STEP = 50e-12
COUNTER = "ms_count_test_gates.sp"

# CONVERSIONS
# The LSB row is the transfer slope, so the found code converts a short and a long run of the
# ring from preset. Each run is frozen by EN falling and read READ_AFTER later, about where the
# capture tap reads it at tt. The long run is cut to RANGE_PERIODS of the found code where it
# would not fit (an LSB under 116.5 ps), so that the count stays clear of overflow.
SHORT_RUN = 20e-9
LONG_RUN = 130e-9
RANGE_PERIODS = 62
READ_AFTER = 5e-9
NEVER = 1.0                   # freeze time of the timing runs, past any stop time


class BenchError(RuntimeError):
    pass


# DECK
def defined_cells(path):
    with open(path) as f:
        return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", f.read(), re.M | re.I)}


def counter_netlist():
    build = os.environ.get("LOGIC_BUILD", os.path.join(ROOT, "build", "logic"))
    path = os.path.join(build if os.path.isabs(build) else os.path.join(ROOT, build), COUNTER)
    if not os.path.exists(path):
        raise BenchError(f"no counter netlist at {path}; run make logic-gates")
    return path


def kit_cells():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                        "spice", "sky130_fd_sc_hd.spice")


def buf(name, source, target, kind="buf_1"):
    return f"X{name} {source} 0 0 VDD VDD {target} sky130_fd_sc_hd__{kind}"


def deck(header, netlist, vdd, counter=None):
    cells = defined_cells(netlist)
    half = vdd / 2
    lines = ["* merit-stamp trim search on the DAC and ring",
             f".include {header}", f".include {netlist}"]
    # The drawn core where the netlist holds it, else the DAC and ring schematics
    core = "ms_tdc_core" in cells
    for cell in ("ms_bias",) + (() if core else ("ms_dac", "ms_mgro_stage", "ms_mgro_read", "ms_starve", "ms_mgro")):
        if cell not in cells:
            lines.append(f".include {os.path.join(ROOT, 'spice', cell + '.sp')}")
    lines += [f".include {os.path.join(ROOT, 'benches', 'tb.inc')}", f".include {kit_cells()}"]
    if counter:
        lines.append(f".include {counter}")
    lines += ["* The search runs at reltol 1e-3 to fit its CPU budget. Against 1e-4 the 32-period time",
              "* moved by 0.14% at tt, code 10.",
              ".option reltol=1e-3",
              f".param b0=0 b1=0 b2=0 b3=0 b4=0 supply_step=0 freeze_at={NEVER}",
              "VDD VDD 0 {vdd+supply_step}",
              "",
              "* BIAS",
              "* The tile's transistor sink into the bias block, awake from the start",
              "XIREF IREF 0 VDD tb_iref",
              "XPU PU 0 tb_level level={vdd}",
              "XBIAS VDD 0 IREF PU NB_PRE NB_CMP PB PUD ms_bias",
              "",
              "* TRIM PINS"]
    lines += [f"XT{b} T{b} 0 tb_level level={{b{b}*vdd}}" for b in range(5)]
    lines += ["", "* CORE",
              *(["XCORE VDD 0 PB PU T0 T1 T2 T3 T4 EN ENB PRE PREB Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 ms_tdc_core"] if core else
                ["XDAC VDD 0 PB T0 T1 T2 T3 T4 IDAC ms_dac",
                 "XRING VDD 0 IDAC PU EN ENB PRE PREB Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 ms_mgro"]),
              "",
              "* RING CONTROL",
              "* Preset released, then the ring enabled, through the logic's output drivers (buf_8 on EN and ENB).",
              "* 50 ps edges through 100 ohm at the driver inputs.",
              f"VPRE PRE_S 0 PWL(0 {{vdd}} {PRESET_END} {{vdd}} {PRESET_END + 50e-12} 0)",
              f"VPREB PREB_S 0 PWL(0 0 {PRESET_END} 0 {PRESET_END + 50e-12} {{vdd}})",
              "* EN falls at freeze_at, which only the conversions bring inside the run.",
              f"VEN EN_S 0 PWL(0 0 {ENABLE_AT} 0 {ENABLE_AT + 50e-12} {{vdd}} {{freeze_at}} {{vdd}} "
              "{freeze_at+50e-12} 0)",
              f"VENB ENB_S 0 PWL(0 {{vdd}} {ENABLE_AT} {{vdd}} {ENABLE_AT + 50e-12} 0 {{freeze_at}} 0 "
              "{freeze_at+50e-12} {vdd})"]
    for pin, cell in (("PRE", "buf_2"), ("PREB", "buf_2"), ("EN", "buf_8"), ("ENB", "buf_8")):
        lines += [f"R{pin} {pin}_S {pin}_A 100", buf(f"out_{pin.lower()}", f"{pin}_A", pin, cell)]
    lines += ["", "* LOGIC INPUT BUFFERS",
              "* Two buf_1 on every Q, as in ms_logic: the phase and counter copies of Q0, and an input",
              "* and a dummy buffer on Q1 to Q8. 3 fF of logic input and wire on each used output.",
              buf("in_q0_phase", "Q0", "q0_phase"), buf("in_q0_count", "Q0", "q0_count"),
              "Cin_q0_phase q0_phase 0 3f"]
    for k in range(1, 9):
        lines += [buf(f"in_q{k}", f"Q{k}", f"q{k}_b"), buf(f"dummy_q{k}", f"Q{k}", f"q{k}_dummy"),
                  f"Cin_q{k} q{k}_b 0 3f"]
    if counter:
        lines += ["", "* COUNTER IN TEST MODE",
                  "* Asleep until RST_N rises, which clears the counter and holds its clock high.",
                  "XRST RST_N 0 tb_step t0=0.1n v0=0 v1={vdd}",
                  "XCOUNT VDD 0 q0_count RST_N PU COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 MSB CARRY TOGGLE "
                  "ms_count_test",
                  ".save v(msb)",
                  f".meas tran msb_done when v(msb)={half} fall=1"]
    else:
        lines += ["Cin_q0_count q0_count 0 3f", ".save v(q0)",
                  f".meas tran q0_done when v(q0)={half} rise=64"]
    lines += ["",
              "* END OF RUN",
              "* Every transient ends on the edge that closes the timed span, so its stop time only",
              "* needs to lie past that edge. The control block's own measures read the same points.",
              ".option autostop",
              ".end"]
    return "\n".join(lines) + "\n"


def run_times(period):
    """The short and the long run of the conversions, for a ring period."""
    return SHORT_RUN, min(LONG_RUN, RANGE_PERIODS * period)


# SESSION
class Session:
    def __init__(self, path, work, name="ngspice"):
        self.work = work
        self.log = open(os.path.join(work, name + ".log"), "w")
        self.proc = subprocess.Popen(["ngspice", "-p", path], cwd=work, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.run(["set num_threads=1", "set filetype=binary"])

    def run(self, commands):
        self.count += 1
        tag = f"end_of_batch_{self.count}"
        for command in commands:
            self.proc.stdin.write(command + "\n")
        self.proc.stdin.write(f"echo {tag}\n")
        self.proc.stdin.flush()
        out = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                raise BenchError("ngspice ended early:\n" + "".join(out[-40:]))
            self.log.write(line)
            if line.strip() == tag:
                break
            out.append(line)
        text = "".join(out)
        # A failed measure is left to the caller, which reads the measures itself.
        errors = [line for line in re.findall(r"^\s*error\b.*$", text, re.I | re.M)
                  if not re.match(r"\s*error:\s+measure\b", line, re.I)]
        if errors or re.search(r"doAnalyses(?!: pause requested)", text):
            raise BenchError("ngspice reported an error:\n" + text[-2000:])
        return text

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
            self.proc.wait(timeout=30)
        except (subprocess.TimeoutExpired, BrokenPipeError):
            # A transient paused at a stop can hold quit at its confirmation prompt.
            self.proc.kill()
            self.proc.wait()
        finally:
            self.log.close()


class Core:
    """The bias, DAC, ring and counter, timed at any code and temperature in one session."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.periods = {}
        self.temp = None

    def expected_period(self, code):
        """Period from the nearest code timed so far, on the long side.

        The period goes about as (31 + code)^-0.85 at tt. The exponent is taken as 1.5 towards
        slower codes and 0.8 towards faster ones, so that the estimate errs long.
        """
        if not self.periods:
            return FIRST_GUESS
        near = min(self.periods, key=lambda c: abs(c - code))
        slope = 1.5 if code < near else 0.8
        return self.periods[near] * ((31 + near) / (31 + code)) ** slope

    def set_temp(self, temp):
        self.temp = temp

    def high_time(self, code):
        value = self.timed(code)
        self.periods[code] = value / 32
        print(f"code {code:2d} at {self.temp} C: MSB high time {value * 1e9:.3f} ns "
              f"(LSB {search.lsb_of(value) * 1e12:.2f} ps)", flush=True)
        return value

    def bits(self, code):
        return [f"alterparam b{b}={(code >> b) & 1}" for b in range(5)]

    def converted(self, code, run):
        """CODE of a run of the ring from preset, frozen by EN falling run seconds after it rose."""
        freeze = ENABLE_AT + run
        read = freeze + READ_AFTER
        name = f"frozen_{run * 1e9:.0f}ns.raw"
        path = os.path.join(self.session.work, name)
        if os.path.exists(path):
            os.remove(path)
        # The deck's MSB measure fails in these runs, since MSB cannot fall inside 64 periods,
        # and the state is read from the vectors rather than by measures. A tran start time is
        # not used, because autostop then ends the run at once.
        self.session.run(self.bits(code) + [
            f"alterparam freeze_at={freeze:.6e}", "reset", f"option temp={self.temp}",
            "save " + " ".join(measure.FROZEN),
            f"tran {STEP} {read:.6e}",
            f"write {name} " + " ".join(measure.FROZEN),
            "destroy all", f"alterparam freeze_at={NEVER}"])
        try:
            state = measure.frozen_state(ring_sweep.read_raw(path), self.vdd, read)
            value, overflow, distance = ring_sweep.conversion_code(**state)
        except ring_sweep.SweepError as error:
            raise BenchError(f"the run of {run * 1e9:.3f} ns: {error}") from error
        pattern = "".join(str(b) for b in reversed(state["pattern"]))
        count = sum(bit << k for k, bit in enumerate(state["count"]))
        print(f"run {run * 1e9:.3f} ns at code {code}: Q8..Q0 {pattern}, count {count}, carry {state['carry']}, "
              f"toggle {state['toggle']}, CODE {value}", flush=True)
        # A pattern two or more bits from every state is no ring state, and an overflow is no
        # conversion, so neither gives a code.
        if distance > 1:
            raise BenchError(f"the run of {run * 1e9:.3f} ns froze Q8..Q0 at {pattern}, {distance} bits "
                             "from every ring state")
        if overflow:
            raise BenchError(f"the run of {run * 1e9:.3f} ns overflowed the counter")
        return value

    def timed(self, code):
        half = self.vdd / 2
        if TIMING == "msb":
            measures = [f"meas tran msb_rise when v(msb)={half} rise=1",
                        f"meas tran msb_fall when v(msb)={half} fall=1"]
            parse = measure.msb_high_time
        else:
            # The counter clears while Q0 is held high in preset and counts its rising edges
            # from the enable, so MSB is high from edge 32 to edge 64.
            measures = [f"meas tran q0_first when v(q0)={half} rise=32",
                        f"meas tran q0_last when v(q0)={half} rise=64"]
            parse = measure.q0_span
        bits = self.bits(code)
        stop = START_UP + 64 * self.expected_period(code) * MARGIN
        for attempt in range(2):
            # The temperature is set after reset, because reset restores the deck's own .temp.
            text = self.session.run(bits + ["reset", f"option temp={self.temp}",
                                             f"tran {STEP} {stop:.4g}"] + measures + ["destroy all"])
            try:
                return parse(text)
            except measure.MeasureError:
                if attempt:
                    raise
                # A run too short for the second edge is repeated to past it, as placed by the first.
                stop = measure.rerun_stop(text, measures[0].split()[2], MARGIN)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("trim", "drift"):
        raise SystemExit("usage: bench.py trim|drift")
    work = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    path = os.path.join(work, "trim.sp")
    if TIMING not in ("msb", "q0"):
        raise BenchError(f"TRIM_TIMING is {TIMING!r}, not msb or q0")
    with open(path, "w") as f:
        f.write(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd,
                     counter_netlist() if TIMING == "msb" else None))

    start = time.process_time()
    session = Session(path, work)
    try:
        core = Core(session, vdd)
        core.set_temp(TRIM_TEMP)
        result = search.trim(core.high_time)
        print(f"trim search: code {result.code}, timed codes {sorted(result.timed)}")
        if result.short:
            print(f"range_short = 1 (code {result.code} is {(result.lsb / search.TARGET_LSB - 1) * 100:+.1f}% off)")
        if sys.argv[1] == "trim":
            print(f"code = {result.code}")
            print(f"lsb_free_ps = {result.lsb * 1e12:.3f}")

            # TRIM RANGE
            high_times = dict(result.timed)
            for code in (0, search.CODES - 1):
                if code not in high_times:
                    high_times[code] = core.high_time(code)
            slowest, fastest = (high_times[code] / search.PERIODS for code in (0, search.CODES - 1))
            if not slowest > fastest:
                raise BenchError(f"the period at code 0 ({slowest * 1e9:.4f} ns) is not longer than at "
                                 f"code {search.CODES - 1} ({fastest * 1e9:.4f} ns)")
            print(f"period_code0_ns = {slowest * 1e9:.4f}")
            print(f"period_code31_ns = {fastest * 1e9:.4f}")

            # SUPPLY SENSITIVITY
            # The found code timed again 10 mV up, the supply's share of the LSB's error budget.
            session.run(["alterparam supply_step=0.01"])
            raised = core.timed(result.code)
            session.run(["alterparam supply_step=0"])
            print(f"lsb_supply_pct_per_10mv = {(raised / result.high_time - 1) * 100:.3f}")

            # TRANSFER SLOPE
            # TRIM_TIMING=q0 leaves the counter out, so it has no conversion and prints no lsb_ps.
            if TIMING == "msb":
                runs = run_times(result.high_time / search.PERIODS)
                codes = [core.converted(result.code, run) for run in runs]
                slope = measure.transfer_slope(*zip(runs, codes))
                print(f"conversion_short_code = {codes[0]}")
                print(f"conversion_long_code = {codes[1]}")
                print(f"lsb_ps = {slope * 1e12:.3f}")
        else:
            core.set_temp(temp)
            drifted = core.high_time(result.code)
            print(f"drift_pct = {(drifted / result.high_time - 1) * 100:.3f}")
    finally:
        session.close()
    children = os.times().children_user + os.times().children_system
    print(f"cpu: bench {time.process_time() - start:.1f} s, ngspice {children:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, search.TrimError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)

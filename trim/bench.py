"""Trim search and drift bench on the DAC and ring, run by signoff as a command bench."""

import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import search  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TRIM_TEMP = 27

# "msb" times MSB from the logic in d_cosim. "q0" times 32 periods of Q0 at the ring
# alone, which is what MSB high counts, and serves to compare the two.
TIMING = "msb"

PRESET_END = 1.0e-9
ENABLE_AT = 1.5e-9
FIRST_GUESS = 2.16e-9 * 1.5   # longest period expected, for the first run
START_UP = 8e-9
STEP = 50e-12


class BenchError(RuntimeError):
    pass


# DECK
def defined_cells(path):
    with open(path) as f:
        return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", f.read(), re.M | re.I)}


def logic_include(work):
    """The cosim include with $ROOT spelled out, because ngspice does not expand it in sim_args."""
    root = os.environ.get("ROOT", ROOT)
    with open(os.path.join(ROOT, "benches", "logic_cosim.inc")) as f:
        text = f.read().replace("$ROOT", root)
    path = os.path.join(work, "logic_cosim.inc")
    with open(path, "w") as f:
        f.write(text)
    return path


def deck(header, netlist, vdd, logic=None):
    cells = defined_cells(netlist)
    lines = ["* merit-stamp trim search on the DAC and ring",
             f".include {header}", f".include {netlist}"]
    for cell in ("ms_bias", "ms_dac", "ms_mgro"):
        if cell not in cells:
            lines.append(f".include {os.path.join(ROOT, 'spice', cell + '.sp')}")
    lines.append(f".include {os.path.join(ROOT, 'benches', 'tb.inc')}")
    lines += ["* The search runs at reltol 1e-3 to fit its CPU budget. Against 1e-4 the 32-period time",
              "* moved by 0.14% at tt, code 10.",
              ".option reltol=1e-3"]
    if TIMING == "msb":
        cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                             "spice", "sky130_fd_sc_hd.spice")
        lines.append(f".include {cells}")
        lines.append(f".include {logic}")
    lines += [
        ".param b0=0 b1=0 b2=0 b3=0 b4=0",
        "VDD VDD 0 {vdd}",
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
              "XDAC VDD 0 PB T0 T1 T2 T3 T4 IDAC ms_dac",
              "XRING VDD 0 IDAC EN ENB PRE PREB Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 ms_mgro"]
    if TIMING == "msb":
        codes = " ".join(f"CODE{i}" for i in range(11))
        lines += ["", "* LOGIC IN TEST MODE",
                  "XRST RST_N 0 tb_step t0=0.5n v0=0 v1={vdd}",
                  "XTEST TEST 0 tb_level level={vdd}",
                  "XSTOP STOP 0 tb_level level=0",
                  "XSTART START 0 tb_level level=0",
                  "XLOGIC VDD 0 STOP RST_N PU PUD TEST START Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 EN ENB PRE PREB "
                  f"{codes} HIT OVF MSB ms_logic",
                  ".save v(msb)"]
    else:
        lines += ["", "* RING CONTROL",
                  "* Preset with the ring disabled, then enable. 50 ps edges through 100 ohm.",
                  f"VPRE PRE_S 0 PWL(0 {{vdd}} {PRESET_END} {{vdd}} {PRESET_END + 50e-12} 0)",
                  f"VPREB PREB_S 0 PWL(0 0 {PRESET_END} 0 {PRESET_END + 50e-12} {{vdd}})",
                  f"VEN EN_S 0 PWL(0 0 {ENABLE_AT} 0 {ENABLE_AT + 50e-12} {{vdd}})",
                  f"VENB ENB_S 0 PWL(0 {{vdd}} {ENABLE_AT} {{vdd}} {ENABLE_AT + 50e-12} 0)",
                  "RPRE PRE_S PRE 100", "RPREB PREB_S PREB 100", "REN EN_S EN 100", "RENB ENB_S ENB 100",
                  "", "* LOGIC INPUT LOADS",
                  "* One buf_1 input (2 fF) and 5 fF of wire on each Q, two of each on Q0"]
        lines += [f"CQ{k} Q{k} 0 {14 if k == 0 else 7}f" for k in range(9)]
        lines.append(".save v(q0)")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# SESSION
class Session:
    def __init__(self, path, work, name="ngspice"):
        self.log = open(os.path.join(work, name + ".log"), "w")
        self.proc = subprocess.Popen(["ngspice", "-p", path], cwd=work, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.run(["set num_threads=1"])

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
    """The bias, DAC, ring and logic, timed at any code and temperature."""

    def __init__(self, session, vdd, path=None, work=None):
        self.session = session
        self.vdd = vdd
        self.path = path
        self.work = work
        self.periods = {}
        self.temp = None

    def expected_period(self, code):
        """Period from the nearest code timed so far, scaled as if the period went as current^-1.5."""
        if not self.periods:
            return FIRST_GUESS
        near = min(self.periods, key=lambda c: abs(c - code))
        return self.periods[near] * max(1.0, ((32 + near) / (32 + code)) ** 1.5)

    def set_temp(self, temp):
        self.temp = temp

    def high_time(self, code):
        value = self.msb_high_time(code) if TIMING == "msb" else self.q0_high_time(code)
        self.periods[code] = value / 32
        print(f"code {code:2d} at {self.temp} C: MSB high time {value * 1e9:.3f} ns "
              f"(LSB {search.lsb_of(value) * 1e12:.2f} ps)", flush=True)
        return value

    # MSB FROM THE LOGIC
    # The Icarus model in d_cosim runs once per ngspice process: after reset a second tran
    # leaves the logic dead, and a transient paused and resumed across a code change hit a
    # time reversal in the cosim shim at ff_hot. Each code is therefore timed in its own
    # process, from the preset. The header and the netlist are read again each time.
    def msb_high_time(self, code):
        half = self.vdd / 2
        pins = [f"alter @v.xt{b}.v1[dc]={((code >> b) & 1) * self.vdd}" for b in range(5)]
        stop = START_UP + (64 + 4) * self.expected_period(code) * 1.1
        session = Session(self.path, self.work, f"ngspice_{self.temp:g}C_code{code}")
        try:
            text = session.run(pins + [f"option temp={self.temp}", f"tran {STEP} {stop:.4g}",
                                       f"meas tran msb_rise when v(msb)={half} rise=1",
                                       f"meas tran msb_fall when v(msb)={half} fall=1"])
        finally:
            session.close()
        return measure.msb_high_time(text)

    # Q0 OF THE RING ALONE
    def q0_high_time(self, code):
        bits = [f"alterparam b{b}={(code >> b) & 1}" for b in range(5)]
        stop = START_UP + 36 * self.expected_period(code) * 1.1
        half = self.vdd / 2
        measures = [f"meas tran q0_first when v(q0)={half} rise=3",
                    f"meas tran q0_last when v(q0)={half} rise=35"]
        for attempt in range(2):
            # The temperature is set after reset, because reset restores the deck's own .temp.
            text = self.session.run(bits + ["reset", f"option temp={self.temp}",
                                             f"tran {STEP} {stop:.4g}"] + measures + ["destroy all"])
            try:
                return measure.q0_span(text)
            except measure.MeasureError:
                if attempt:
                    raise
                stop *= 2


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("trim", "drift"):
        raise SystemExit("usage: bench.py trim|drift")
    work = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    path = os.path.join(work, "trim.sp")
    with open(path, "w") as f:
        f.write(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd,
                     logic_include(work) if TIMING == "msb" else None))

    start = time.process_time()
    session = Session(path, work) if TIMING == "q0" else None
    try:
        core = Core(session, vdd, path, work)
        core.set_temp(TRIM_TEMP)
        result = search.trim(core.high_time)
        print(f"trim search: code {result.code}, timed codes {sorted(result.timed)}")
        if sys.argv[1] == "trim":
            print(f"lsb_ps = {result.lsb * 1e12:.3f}")
            print(f"code = {result.code}")
        else:
            core.set_temp(temp)
            drifted = core.high_time(result.code)
            print(f"drift_pct = {(drifted / result.high_time - 1) * 100:.3f}")
    finally:
        if session:
            session.close()
    children = os.times().children_user + os.times().children_system
    print(f"cpu: bench {time.process_time() - start:.1f} s, ngspice {children:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, search.TrimError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)

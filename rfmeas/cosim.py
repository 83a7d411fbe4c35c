"""rf_cal in Icarus inside the whole-macro transients, through ngspice's d_cosim, and the figures of its timing."""
import shutil
import subprocess
from pathlib import Path

from rfmeas import bench, spice, trim, waveform

# rf_cal's behavioural model. In the product the hold is spice/rf_cal_hold.sp, which the cal_hold bench shows
# equal to this RTL hold on its vectors, so the sleeping benches take SLEEP and CODE from the model.
SOURCES = [bench.ROOT / "rtl" / name for name in ("rf_cal_seq.sv", "rf_cal_keep.sv", "rf_cal_flags.sv", "rf_cal_hold.sv", "rf_cal.sv")]
# The sequencer's clock gate is a kit cell, simulated from the kit's own model. The model files go in as
# libraries, ahead of the sources, and their timescale (1 ns) carries over to files that set none.
CELL_MODELS = [spice.PDK / "libs.ref/sg13g2_stdcell/verilog" / name for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
TOP = "rf_cal_cosim"
INPUTS = (["CLK", "RST_N", "FUNC_RST_N", "CAL_START", "SLEEP_REQ", "CODE_OVR_EN"]
          + [f"CODE_OVR{bit}" for bit in range(trim.BITS)] + ["DET"])
OUTPUTS = (["SLEEP"] + [f"CODE{bit}" for bit in range(trim.BITS)] + ["REP_WE", "REP_D", "DET_EN", "CAL_DONE", "CAL_ERR", "CAL_FLOOR"]
           + [f"CODE_OUT{bit}" for bit in range(trim.BITS)])
TO_CORE = ["SLEEP", "REP_WE", "REP_D", "DET_EN"] + [f"CODE{bit}" for bit in range(trim.BITS)]
PINS = ["RST_N", "FUNC_RST_N", "CAL_START", "SLEEP_REQ", "CODE_OVR_EN"] + [f"CODE_OVR{bit}" for bit in range(trim.BITS)]
LATENCY = 1  # cycles from SLEEP_REQ sampled at a CLK edge to SLEEP at the core
RELEASE = 2e-9  # RST_N rises here, long before the first CLK edge of a run that starts asleep

# Every bridge delay is set: the XSPICE defaults of 1 ns would shift SLEEP by a tenth of a cycle. The 200 ps
# output delay stands for the clock-to-output time of rf_cal's flip-flops, so SLEEP reaches the core's
# sleep latch only after CLK rising has closed it, as it would from a synthesized rf_cal.
ADC_DELAY = 1e-12
OUTPUT_DELAY = 200e-12
DAC_EDGE = 50e-12


class CosimError(RuntimeError):
    pass


def wrapper(start):
    """A top module with one scalar port a bit, in the order of INPUTS and OUTPUTS, around rf_cal.

    d_cosim maps its input and output vectors onto the top module's ports in their declared order, so rf_cal
    is joined by name here and the deck never depends on its port order. d_cosim also gives every output 0
    until its first step after the operating point, so an output that starts high (start[name] = 1) leaves
    the wrapper inverted and is inverted back in the deck: the core then sees rf_cal's time-0 levels from
    the operating point on, with no edge at time 0."""
    ports = ", ".join([f"input wire {name}" for name in INPUTS] + [f"output wire {port(name, start)}" for name in OUTPUTS])
    lines = ["`timescale 1ps/1ps", f"module {TOP}({ports});"]
    lines += [f"  wire {name};" for name in OUTPUTS if start[name]]
    lines += [f"  assign {port(name, start)} = ~{name};" for name in OUTPUTS if start[name]]
    lines += [f"  rf_cal #(.N({trim.BITS})) core({', '.join(joined())});", "endmodule", ""]
    return "\n".join(lines)


def port(name, start):
    return f"{name}_N" if start[name] else name


def joined():
    """rf_cal's ports joined by name to the scalar wires of INPUTS and OUTPUTS."""
    found = [f".{name}({name})" for name in INPUTS + OUTPUTS if name[-1] not in "0123456789"]
    for bus in ("CODE_OVR", "CODE", "CODE_OUT"):
        found.append(f".{bus}({{{', '.join(f'{bus}{bit}' for bit in reversed(range(trim.BITS)))}}})")
    return found


def probe(code):
    """A testbench that holds the override inputs of a run that starts asleep and prints rf_cal's outputs,
    as 0, 1 or x, 1 ps after time 0."""
    levels = {"CLK": 0, "RST_N": 0, "FUNC_RST_N": 1, "CAL_START": 0, "SLEEP_REQ": 1, "CODE_OVR_EN": 1, "DET": 0}
    levels |= {f"CODE_OVR{bit}": code >> bit & 1 for bit in range(trim.BITS)}
    lines = ["`timescale 1ps/1ps", "module rf_cal_probe;"]
    lines += [f"  reg {name};" for name in INPUTS]
    lines += [f"  wire {name};" for name in OUTPUTS]
    lines += [f"  rf_cal #(.N({trim.BITS})) core({', '.join(joined())});", "  initial begin"]
    lines += [f"    {name} = 1'b{levels[name]};" for name in INPUTS]
    lines += ["    #1;"]
    lines += [f'    $display("start {name} %b", {name});' for name in OUTPUTS]
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def parse_probe(text):
    """{output: 0 or 1} from the probe's lines; an unknown, a missing or a doubled output raises."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "start":
            name, value = words[1], words[2].lower()
            if name not in OUTPUTS or name in found:
                raise CosimError(f"the probe printed {name} unexpectedly")
            if value not in ("0", "1"):
                raise CosimError(f"rf_cal gives {name} = {value} at time 0")
            found[name] = int(value)
    missing = [name for name in OUTPUTS if name not in found]
    if missing:
        raise CosimError(f"the probe printed no level for {', '.join(missing)}")
    return found


def cell_model_flags():
    """iverilog's flags that read the kit's cell models as libraries; a missing model raises."""
    missing = [str(path) for path in CELL_MODELS if not path.is_file()]
    if missing:
        raise CosimError(f"the kit's cell models are missing: {', '.join(missing)}")
    return [flag for path in CELL_MODELS for flag in ("-l", str(path))]


def iverilog(folder, top, files, output):
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(output), *cell_model_flags(), *map(str, files)],
                          capture_output=True, text=True, timeout=120)
    (Path(folder) / f"{top}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not Path(output).is_file():
        raise CosimError(f"iverilog failed on {files[-1]}: {errors(done.stdout + done.stderr)[:300]}")


def errors(text):
    """iverilog's output without the notes that the kit's cell models always raise."""
    return "\n".join(line for line in text.strip().splitlines() if "sorry: ifnone with an edge-sensitive path" not in line)


def compile_rtl(folder, code, sources=None):
    """rf_cal compiled by iverilog into folder for a run that starts asleep on the override at code.

    Its time-0 outputs are taken first from a probe run in vvp, and must be those of the override: SLEEP
    high (as SLEEP_REQ), CODE the code, REP_WE and DET_EN low. Returns the compiled file and those levels.
    Any missing tool, failed compile or other level raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [Path(path) for path in (SOURCES if sources is None else [sources] if isinstance(sources, (str, Path)) else sources)]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CosimError(f"{tool} is not installed, so rf_cal cannot be simulated")
    for source in sources:
        if not source.is_file():
            raise CosimError(f"{source} is missing")

    # time-0 levels
    bench_file = folder / "rf_cal_probe.v"
    bench_file.write_text(probe(code))
    iverilog(folder, "rf_cal_probe", [bench_file, *sources], folder / "rf_cal_probe.vvp")
    done = subprocess.run(["vvp", "-n", "rf_cal_probe.vvp"], cwd=folder, capture_output=True, text=True, timeout=120)
    (folder / "rf_cal_probe.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CosimError(f"vvp failed on the rf_cal probe in {folder}")
    start = parse_probe(done.stdout)
    expected = {"SLEEP": 1, "REP_WE": 0, "DET_EN": 0, "CAL_DONE": 1} | {f"CODE{bit}": code >> bit & 1 for bit in range(trim.BITS)}
    wrong = [f"{name} = {start[name]}" for name, level in expected.items() if start[name] != level]
    if wrong:
        raise CosimError(f"on the override at code {code}, rf_cal starts with {', '.join(wrong)}")

    # the cosimulated top
    top = folder / f"{TOP}.v"
    top.write_text(wrapper(start))
    output = folder / "rf_cal.vvp"
    output.unlink(missing_ok=True)
    iverilog(folder, TOP, [top, *sources], output)
    return output, start


def deck_lines(vvp, start, level, clock="CLK", det="DET"):
    """rf_cal between the bench's nodes and the core: inputs through adc_bridge from the core's own CLK and
    DET and from the bench's sources (src_NAME), outputs through dac_bridge and a kit buffer onto the
    core's pins, named as in TO_CORE."""
    vvp = Path(vvp)
    if not vvp.is_file():
        raise CosimError(f"the compiled rf_cal {vvp} is missing")
    analog = {name: f"src_{name}" for name in PINS} | {"CLK": clock, "DET": det}
    inputs = " ".join(f"d_{name}" for name in INPUTS)
    outputs = " ".join(f"{'~' if start[name] else ''}d_{name}" for name in OUTPUTS)
    lines = [f".model cal_in adc_bridge in_low={level / 2:.4g} in_high={level / 2:.4g} rise_delay={ADC_DELAY:.3g} fall_delay={ADC_DELAY:.3g}",
             f".model cal_out dac_bridge out_low=0 out_high={level:.4g} out_undef={level / 2:.4g} t_rise={DAC_EDGE:.3g} t_fall={DAC_EDGE:.3g}",
             f".model cal_logic d_cosim simulation=\"ivlng\" sim_args=[\"{vvp.resolve()}\"] delay={OUTPUT_DELAY:.3g}",
             f"Acal_in [{' '.join(analog[name] for name in INPUTS)}] [{inputs}] cal_in",
             f"Acal [{inputs}] [{outputs}] cal_logic",
             f"Acal_out [{' '.join(f'd_{name}' for name in TO_CORE)}] [{' '.join(f'cal_{name}' for name in TO_CORE)}] cal_out"]
    lines += [f"Xbuf_{name} {name} cal_{name} VBENCH VSS sg13g2_buf_1" for name in TO_CORE]
    return lines


def request(events, latency=LATENCY, period=bench.PERIOD):
    """SLEEP_REQ events from the SLEEP events that a bench wants at the core: every change but the level at
    time 0 comes latency cycles earlier, so that rf_cal's register gives SLEEP at the time that was asked."""
    moved = []
    for time, level in sorted(events):
        if time == 0:
            moved.append((0.0, level))
            continue
        early = time - latency * period
        if early <= 0:
            raise ValueError(f"a SLEEP change at {time:g} s needs SLEEP_REQ {latency} cycles earlier, before time 0")
        moved.append((early, level))
    if not moved or moved[0][0] != 0:
        raise ValueError("SLEEP needs its level at time 0")
    return moved


def override(pins, code, release=RELEASE):
    """Bench levels of rf_cal's inputs for a run on the override: CODE_OVR_EN high, the code loaded, the
    functional reset and recalibration idle, RST_N low at time 0 and released at release."""
    if not 0 <= code < 1 << trim.BITS:
        raise ValueError(f"code {code} does not fit {trim.BITS} bits")
    pins.set("CODE_OVR_EN", 0, 1)
    pins.set_bus("CODE_OVR", trim.BITS, 0, code)
    pins.set("FUNC_RST_N", 0, 1)
    pins.set("CAL_START", 0, 0)
    pins.set("RST_N", 0, 0)
    pins.set("RST_N", release, 1)


def sleep_timing(time, clock, request_volts, sleep, vdd, start=0.0):
    """Timing of the first SLEEP_REQ fall after start against SLEEP at the core.

    Returns the time SLEEP fell at the core, the number of CLK rising edges from SLEEP_REQ falling to SLEEP
    falling (rf_cal's latency in cycles), the delay from the last of those edges to SLEEP falling, and the
    number of other SLEEP crossings in the whole record (a glitch at time 0 or at the reset release shows here).
    """
    level = vdd / 2
    asked = waveform.first_crossing(time, request_volts, level, start, "fall")
    fell = waveform.first_crossing(time, sleep, level, asked, "fall")
    edges = [at for at, edge in waveform.crossings(time, clock, level, asked, fell) if edge == "rise"]
    if not edges:
        raise ValueError(f"no CLK rising edge between SLEEP_REQ falling at {asked:g} s and SLEEP falling at {fell:g} s")
    others = len(waveform.crossings(time, sleep, level, time[0], time[-1])) - 1
    return {"fell": fell, "cycles": len(edges), "after_edge": fell - edges[-1], "glitches": others}

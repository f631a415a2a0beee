"""Model bench: block runs, the fit of lna_model, and the model against the transistors."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import model_fit, tone
from meas.wrdata import MeasureError, column, complex_column, emit, read

FIGURE = re.compile(r"^\s*(\w+) = ([-+0-9.eE]+|nan|inf)\s*$")
BOLTZMANN = 1.380649e-23

TONE_HZ = 14e9
CHECK_HZ = [10e9, TONE_HZ, 18e9]
COMPRESSION_HZ = 15e9
FIT_LOW_HZ, FIT_HIGH_HZ, FIT_POINTS = 8e9, 20e9, 49
# linear output amplitudes of stage B and the follower in their compression runs (V)
DRIVE_LEVELS = [0.01, 0.1, 0.2, 0.3, 0.4, 0.5, 0.65, 0.8]
SWEEP_DBM = np.arange(-50.0, 6.0, 1.0)

# RF elements of lna_top and the chain nodes each one touches
RF_ELEMENTS = ["xin", "xls", "xt1", "xld1", "xrd1", "ctank1", "xga", "xld2", "xrd2", "ctank2", "xls2",
               "xgb", "xld3", "xrd3", "ctank3", "xsf", "xlo"]
NODE_USERS = {
    "rfin": {"xin"},
    "out1": {"xin", "xld1", "xrd1", "ctank1", "xga"},
    "out2": {"xga", "xld2", "xrd2", "ctank2", "xls2"},
    "in_b": {"xls2", "xgb"},
    "out3": {"xgb", "xld3", "xrd3", "ctank3", "xsf"},
    "sf_out": {"xsf", "xlo"},
    "rfout": {"xlo"},
}
PROBED_NODES = ["out1", "out2", "in_b", "out3", "sf_out"]

# Each block is its stage with the tank at its input and everything behind
# it, so that every stage is loaded as in the macro. The stages are cascodes,
# yet with stage A and its tank as the only load the input stage's response
# was up to 2.2 dB off the macro's, and 0.4 dB without the follower.
TANK1 = ["xld1", "xrd1", "ctank1"]
TANK2 = ["xld2", "xrd2", "ctank2"]
TANK3 = ["xld3", "xrd3", "ctank3"]
BLOCKS = {
    "in": ["xin", "xls", "xt1", *TANK1, "xga", *TANK2, "xls2", "xgb", *TANK3, "xsf", "xlo"],
    "a": [*TANK1, "xga", *TANK2, "xls2", "xgb", *TANK3, "xsf", "xlo"],
    "b": [*TANK2, "xls2", "xgb", *TANK3, "xsf", "xlo"],
    "follower": [*TANK3, "xsf", "xlo"],
    "bias": [],
}


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name}: no such file {os.environ[name]}")
    return {name: os.environ[name] for name in names}


def netlist_kind(netlist):
    """'extracted' when every RF cell came extracted, else 'schematic'."""
    text = Path(netlist).read_text()
    kinds = {}
    for cell in ["lna_in", "lna_gain", "lna_sf"]:
        if not re.search(rf"^\.subckt {cell} ", text, re.MULTILINE | re.IGNORECASE):
            raise BenchError(f"{netlist}: no subcircuit {cell}")
        kinds[cell] = "extracted" if re.search(rf"^\* {cell}, extracted", text, re.MULTILINE) else "schematic"
    return "extracted" if set(kinds.values()) == {"extracted"} else "schematic", kinds


def write_spiceinit(run_dir, root):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]:
        path = osdi / f"{name}.osdi"
        if not path.is_file():
            raise BenchError(f"no OSDI model {path}")
        lines.append(f"osdi {path}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    (run_dir / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(run_dir, name, deck):
    path = run_dir / f"{name}.sp"
    path.write_text(deck)
    log = run_dir / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    failed = [line for line in text.splitlines()
              if re.search(r"\berror\b|timestep too small|singular matrix|no such vector|fatal", line, re.IGNORECASE)
              and "warning" not in line.lower()]
    if result.returncode != 0 or failed:
        raise BenchError(f"{name}: ngspice failed (exit {result.returncode}): " + "; ".join(failed[:3])
                         + f"; see {log}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise BenchError(f"{name}: {match.group(1)} is not a finite number")
            figures[match.group(1)] = value
    return figures


def needs(figures, names, deck):
    for name in names:
        if name not in figures:
            raise BenchError(f"{deck}: printed no {name}")


def top_body(root):
    text = (root / "spice/lna_top.spice").read_text()
    match = re.search(r"^\.subckt lna_top ([^\n]*)\n(.*?)^\.ends lna_top", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError("spice/lna_top.spice: no subcircuit lna_top")
    if re.search(r"^\+", match.group(2), re.MULTILINE):
        raise BenchError("spice/lna_top.spice: continuation lines in lna_top are not read")
    return match.group(1).split(), match.group(2).splitlines()


def element_nodes(fields):
    plain = [field.lower() for field in fields[1:] if "=" not in field and "{" not in field]
    return plain[:-1] if fields[0].lower().startswith("x") else plain[:2]


def check_element(name, fields):
    """An element on a chain node must be a known RF element on exactly its own nodes."""
    touched = set(element_nodes(fields)) & set(NODE_USERS)
    if name not in RF_ELEMENTS:
        if touched:
            raise BenchError(f"spice/lna_top.spice: {name} on {', '.join(sorted(touched))} is no RF element "
                             "of the model bench")
        return
    expected = {node for node, users in NODE_USERS.items() if name in users}
    if touched != expected:
        raise BenchError(f"spice/lna_top.spice: {name} sits on {', '.join(sorted(touched)) or 'no chain node'}, "
                         f"the model bench expects {', '.join(sorted(expected))}")


def block_subckt(root, block, hold_irep=False):
    """lna_top with only the block's RF elements, the chain nodes as ports and
    an ammeter between the replica output and the comparator."""
    ports, body = top_body(root)
    keep = set(BLOCKS[block])
    found, lines, metered = set(), [], False
    for line in body:
        fields = line.split()
        name = fields[0].lower() if fields and not line.startswith("*") else ""
        if name:
            check_element(name, fields)
        if name in RF_ELEMENTS:
            found.add(name)
            if name not in keep:
                continue
        if name == "xcmp":
            if fields[3] != "irep":
                raise BenchError("spice/lna_top.spice: xcmp does not take the replica on irep")
            fields[3] = "irep_meter"
            line = " ".join(fields) + "\nvmeter_irep irep irep_meter dc 0"
            if hold_irep:
                # the comparison node held at the trip level (IREF's diode),
                # so that the replica stays in saturation at code 31
                line += "\nehold_irep irep_level 0 IREF 0 1\nrhold_irep irep_meter irep_level 1"
            metered = True
        lines.append(line)
    if found != set(RF_ELEMENTS) or not metered:
        raise BenchError("spice/lna_top.spice: missing " + ", ".join(sorted(set(RF_ELEMENTS) - found) or ["xcmp"]))
    name = f"lna_block_{block}"
    header = f".subckt {name} {' '.join(ports)} {' '.join(PROBED_NODES)}"
    return name, "\n".join([header, *lines, f".ends {name}"])


def fixture(root):
    """benches/held.inc without its DUT line."""
    lines = (root / "benches/held.inc").read_text().splitlines()
    kept = [line for line in lines if not line.lower().startswith("xdut ")]
    if len(kept) != len(lines) - 1:
        raise BenchError("benches/held.inc: expected one xdut line")
    return "\n".join(kept)


def code_levels(code):
    return " ".join(f"trim{bit}={(code >> bit) & 1}" for bit in range(4, -1, -1))


def preamble(env, root, title):
    return "\n".join([
        title,
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {root}/spice/passives.spice",
        f".include {root}/spice/lna_top.spice",
    ])


def chain_deck(env, root):
    return "\n".join([
        preamble(env, root, "model bench: lna_top across the band into the mixer after the trim search"),
        f".include {root}/benches/held.inc",
        ".param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0",
        "vsource src 0 dc 0 ac 1",
        "rsource src drive 50",
        "cblock drive rfin 100p",
        "cmixer rfout 0 150f",
        f".include {root}/benches/trim_search.inc",
        ".control",
        *ac_control("chain_ac.dat", ["v(src)", "v(rfout)"]),
        "foreach code 0 31",
        "  let level = $code / 31",
        "  alterparam trim4=$&level",
        "  alterparam trim3=$&level",
        "  alterparam trim2=$&level",
        "  alterparam trim1=$&level",
        "  alterparam trim0=$&level",
        "  reset",
        "  op",
        "  let idd = -i(vsupply)",
        '  echo "idd_code$code = $&idd"',
        "end",
        ".endc",
        ".end",
        "",
    ])


def block_deck(env, root, block, code, drive, control, hold_irep=False):
    name, subckt = block_subckt(root, block, hold_irep)
    kept = set(BLOCKS[block])
    ties = [f"rtie_{node} {node} 0 1k" for node, users in NODE_USERS.items() if not users & kept]
    return "\n".join([
        preamble(env, root, f"model bench: block {block} at code {code}"),
        fixture(root),
        f".param {code_levels(code)}",
        subckt,
        f"xdut vddp 0 rfin rfout irefp clockp t4 t3 t2 t1 t0 cmp {' '.join(PROBED_NODES)} {name}",
        *ties,
        *drive,
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def ac_control(data, probes):
    return [
        f"ac lin {FIT_POINTS} {FIT_LOW_HZ:g} {FIT_HIGH_HZ:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {data} {' '.join(probes)}",
    ]


def tran_control(block, inputs, output):
    lines = []
    for index in range(len(DRIVE_LEVELS)):
        lines += [
            f"alterparam drive_amp=$drive_amp_{index}",
            "reset",
            "tran 0.5p 2.4n 0 0.5p",
            f"wrdata {block}_tran{index}.dat {inputs} {output}",
            "destroy all",
        ]
    return lines


def response(run_dir, data, numerator, denominator):
    table = read(run_dir / data)
    frequency = column(table, "frequency", data)
    return frequency, complex_column(table, numerator, data) / complex_column(table, denominator, data)


def compression_run(env, root, run_dir, block, code, node_drive, node_in, node_out, load, h15, z15):
    """Stage transfer at 15 GHz over drive level, from transients. z15 is
    node_in's voltage over the current into node_drive."""
    currents = [level / h15 / z15 for level in DRIVE_LEVELS]
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for index, current in enumerate(currents):
        control.append(f"set drive_amp_{index} = {current:.6e}")
    control += tran_control(block, f"v({node_in})", f"v({node_out})")
    drive = [".param drive_amp=1u",
             f"idrive 0 {node_drive} dc 0 sin(0 {{drive_amp}} {COMPRESSION_HZ:g})", *load]
    run_ngspice(run_dir, f"{block}_compression", block_deck(env, root, block, code, drive, control))
    amplitudes_in, amplitudes_out = [], []
    for index in range(len(DRIVE_LEVELS)):
        table = read(run_dir / f"{block}_tran{index}.dat")
        time = column(table, "time")
        start = 2.4e-9 - 12 / COMPRESSION_HZ - 0.01e-9
        amplitudes_in.append(tone.amplitude(time, column(table, f"v({node_in})"), COMPRESSION_HZ, start, 12))
        amplitudes_out.append(tone.amplitude(time, column(table, f"v({node_out})"), COMPRESSION_HZ, start, 12))
    amplitudes_in, amplitudes_out = np.array(amplitudes_in), np.array(amplitudes_out)
    gains = amplitudes_out / amplitudes_in
    linear = gains[0] * amplitudes_in
    compression = gains / gains[0]
    if np.min(compression) >= 10 ** (-0.2 / 20):
        # A stage that stays linear over the drive levels gets the lowest
        # clip level they allow, which can only make the model compress early.
        clip = model_fit.clip_floor(linear, compression)
        print(f"{block}: no compression up to {linear.max():.3f} V of output; clip level set to its floor")
        emit(f"{block}_clip_is_floor", 1)
    else:
        clip = model_fit.fit_clip(linear, compression)
        emit(f"{block}_clip_is_floor", 0)
    return clip, gains[0], linear, compression


def run_model(run_dir, root, parameters, tones, tag):
    sources = [root / "rtl/lna_model.sv", root / "benches/model_tb.sv"]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"no such file {source}")
    work = run_dir / f"model_{tag}"
    work.mkdir(exist_ok=True)
    options = [f"-Pmodel_tb.{key}={value:.9g}" if isinstance(value, float) else f"-Pmodel_tb.{key}={value}"
               for key, value in parameters.items()]
    compile_command = ["iverilog", "-g2012", "-s", "model_tb",
                       "-o", "model.vvp", *options, *map(str, sources)]
    (work / "command.txt").write_text(" ".join(compile_command) + "\nvvp -n model.vvp\n")
    (work / "tones.txt").write_text("".join(f"{f:.6g} {a:.9e} {s:g} {w:g}\n" for f, a, s, w in tones))
    for command in [compile_command, ["vvp", "-n", "model.vvp"]]:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True)
        (work / f"{command[0]}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
            raise BenchError(f"{command[0]} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    windows = model_fit.read_model_output(work / "model_out.txt")
    if sorted(windows) != list(range(len(tones))):
        raise BenchError(f"model_{tag}: expected {len(tones)} tone windows, read {len(windows)}")
    return windows


def settle_ps(laws, count, least_ps):
    """count decay times of the slowest law, each given as (gain, centre Hz, Q)."""
    slowest = max(2 * q / (2 * np.pi * center_hz) for _, center_hz, q in laws)
    return max(least_ps, math.ceil(count * slowest * 1e12))


def worst_error_db(frequency, law, data):
    """The law's largest error over 10 to 18 GHz, with its sign."""
    inside = (frequency >= CHECK_HZ[0] * (1 - 1e-9)) & (frequency <= CHECK_HZ[-1] * (1 + 1e-9))
    error = 20 * np.log10(np.abs(law[inside]) / np.abs(data[inside]))
    return float(error[np.argmax(np.abs(error))])


def main():
    env = environment()
    root = Path.cwd()
    run_dir = Path(env["SIGNOFF_DIR"])
    write_spiceinit(run_dir, root)
    kind, kinds = netlist_kind(env["SIGNOFF_NETLIST"])
    print(f"transistor netlist: {kind} ({', '.join(f'{cell} {k}' for cell, k in kinds.items())}; "
          f"lna_bias and lna_cmp as given in {env['SIGNOFF_NETLIST']})")

    # whole macro: search, gain across the band, supply current at codes 0 and 31
    chain = run_ngspice(run_dir, "chain", chain_deck(env, root))
    needs(chain, ["code_op", "idd_code0", "idd_code31"], "chain")
    code = int(round(chain["code_op"]))
    if not 0 <= code <= 31:
        raise BenchError(f"chain: code {code} out of range")
    emit("code", code)
    frequency, chain_gain = response(run_dir, "chain_ac.dat", "v(rfout)", "v(src)")
    chain_gain = 2 * chain_gain

    # replica current at codes 0 and 31
    bias_control = []
    for level in [0, 31]:
        bias_control += [f"alterparam {part}" for part in code_levels(level).split()]
        bias_control += ["reset", "op", "let irep = i(v.xdut.vmeter_irep)", f'echo "irep_code{level} = $&irep"']
    bias = run_ngspice(run_dir, "bias", block_deck(env, root, "bias", code, [], bias_control, hold_irep=True))
    needs(bias, ["irep_code0", "irep_code31"], "bias")

    # input stage from the 50 ohm source, with its noise at 14 GHz
    mixer = ["cmixer rfout 0 150f"]
    source = ["vsource src 0 dc 0 ac 1", "rsource src drive 50 temp=-10.15", "cblock drive rfin 100p", *mixer]
    control = ac_control("in_ac.dat", ["v(src)", "v(out1)"]) + [
        f"noise v(out1) vsource lin 1 {TONE_HZ:g} {TONE_HZ:g} 1",
        "setplot noise1",
        "let density = inoise_spectrum",
        'echo "inoise_v = $&density"',
    ]
    noise = run_ngspice(run_dir, "in", block_deck(env, root, "in", code, source, control))
    needs(noise, ["inoise_v"], "in")

    # gain stages and follower, each driven by a current into its input tank
    for block, node_in, probes in [("a", "out1", ["out1", "out2", "in_b"]),
                                   ("b", "out2", ["in_b", "out3", "rfout"]),
                                   ("follower", "out3", ["out3", "rfout"])]:
        drive = [f"idrive 0 {node_in} dc 0 ac 1", *mixer]
        run_ngspice(run_dir, block, block_deck(env, root, block, code, drive,
                                               ac_control(f"{block}_ac.dat", [f"v({node})" for node in probes])))

    # fits: the input stage from the source EMF, stage A through LS2 to stage
    # B's input, stage B through the follower and LO to RFOUT
    blocks = {
        "in": (response(run_dir, "in_ac.dat", "v(out1)", "v(src)")[1], ["bandpass", "bandpass"]),
        "a": (response(run_dir, "a_ac.dat", "v(in_b)", "v(out1)")[1], ["bandpass", "lowpass"]),
        "b": (response(run_dir, "b_ac.dat", "v(rfout)", "v(in_b)")[1], ["bandpass", "lowpass"]),
    }
    for block, (data, _) in blocks.items():
        if data.shape != frequency.shape:
            raise BenchError(f"{block}: its sweep differs from the chain's")
    fits = {block: model_fit.fit_cascade(frequency, data, laws) for block, (data, laws) in blocks.items()}
    for block, (gain, sections, delay) in fits.items():
        law = model_fit.cascade(frequency, gain, sections)
        emit(f"{block}_fit_err_db", worst_error_db(frequency, law, blocks[block][0]))
        emit(f"{block}_delay_ps", delay * 1e12)

    # the input network is the low-Q section, LD1's tank the other
    in_gain, in_sections, _ = fits["in"]
    (_, match_hz, match_q), (_, in_hz, in_q) = sorted(in_sections, key=lambda section: section[2])
    tank_a, ls2 = model_fit.split_tank(frequency, *fits["a"][:2],
                                       response(run_dir, "a_ac.dat", "v(out2)", "v(out1)")[1], COMPRESSION_HZ)
    tank_b, follower = model_fit.split_tank(frequency, *fits["b"][:2],
                                            response(run_dir, "b_ac.dat", "v(out3)", "v(in_b)")[1], COMPRESSION_HZ)
    laws = {"in": (in_gain, in_hz, in_q), "in_match": (1.0, match_hz, match_q), "a": tank_a, "ls2": ls2,
            "b": tank_b, "follower": follower}
    for name, (gain, center_hz, q) in laws.items():
        if name != "in_match":
            emit(f"{name}_gain", gain)
        emit(f"{name}_f0_ghz", center_hz / 1e9)
        emit(f"{name}_q", q)

    source_noise = 4 * BOLTZMANN * 290 * 50
    if noise["inoise_v"] ** 2 <= source_noise:
        raise BenchError("in: input-referred noise below the source's own")
    density = math.sqrt(noise["inoise_v"] ** 2 - source_noise)
    emit("in_noise_nv_rthz", density * 1e9)
    emit("in_nf_14ghz_db", 10 * math.log10(noise["inoise_v"] ** 2 / source_noise))

    # compression of stage B and the follower at 15 GHz
    clips = {}
    at = int(np.argmin(np.abs(frequency - COMPRESSION_HZ)))
    for block, node_drive, node_in, node_out in [("b", "out2", "in_b", "out3"), ("follower", "out3", "out3", "rfout")]:
        table = read(run_dir / f"{block}_ac.dat")
        v_in = complex_column(table, f"v({node_in})", f"{block}_ac.dat")
        v_out = complex_column(table, f"v({node_out})", f"{block}_ac.dat")
        h15, z15 = abs(v_out[at] / v_in[at]), abs(v_in[at])
        clip, small, linear, compression = compression_run(env, root, run_dir, block, code, node_drive, node_in,
                                                           node_out, mixer, h15, z15)
        clips[block] = clip
        emit(f"{block}_clip_v", clip)
        emit(f"{block}_tran_gain_15ghz", small)
        emit(f"{block}_ac_gain_15ghz", h15)
        for level, ratio in zip(linear, compression):
            print(f"  {block}: linear output {level:.4f} V, compression {20 * np.log10(ratio):+.3f} dB")

    parameters = {
        "InGain": in_gain, "InMatchHz": match_hz, "InMatchQ": match_q, "InCenterHz": in_hz, "InQ": in_q,
        "AGain": tank_a[0], "ACenterHz": tank_a[1], "AQ": tank_a[2],
        "Ls2Gain": ls2[0], "Ls2CenterHz": ls2[1], "Ls2Q": ls2[2],
        "BGain": tank_b[0], "BCenterHz": tank_b[1], "BQ": tank_b[2], "BClip": clips["b"],
        "FollowerGain": follower[0], "FollowerCenterHz": follower[1], "FollowerQ": follower[2],
        "FollowerClip": clips["follower"],
        "IrepCode0": bias["irep_code0"], "IrepCode31": bias["irep_code31"],
        "IddCode0": chain["idd_code0"], "IddCode31": chain["idd_code31"],
        "NoiseDensity": 0.0,
    }
    small_settle = settle_ps(laws.values(), 10, 3000)
    step_settle = settle_ps(laws.values(), 5, 1000)

    # model: small tones at 10, 14 and 18 GHz, then 15 GHz over input power
    emf = model_fit.emf_amplitude(SWEEP_DBM)
    tones = ([(hz, 1e-3, small_settle, 2000) for hz in CHECK_HZ]
             + [(COMPRESSION_HZ, a, step_settle, 1000) for a in emf])
    windows = run_model(run_dir, root, parameters, tones, "tones")
    gains = []
    for index, (frequency_hz, *_rest) in enumerate(tones):
        time, rf_in, rf_out = windows[index]
        level_in = model_fit.tone_amplitude(time, rf_in, frequency_hz)
        level_out = model_fit.tone_amplitude(time, rf_out, frequency_hz)
        gains.append(20 * np.log10(2 * level_out / level_in))
    model_gains = dict(zip(CHECK_HZ, gains[:len(CHECK_HZ)]))
    p1db = model_fit.input_p1db(SWEEP_DBM, np.array(gains[len(CHECK_HZ):]))
    (run_dir / "compression.dat").write_text(
        "input_dbm gain_db\n" + "".join(f"{p:g} {g:.6f}\n" for p, g in zip(SWEEP_DBM, gains[len(CHECK_HZ):])))

    # model noise alone, read back at 14 GHz against the small-signal gain
    noisy = dict(parameters, NoiseDensity=density)
    windows = run_model(run_dir, root, noisy, [(TONE_HZ, 0.0, small_settle, 16384)], "noise")
    time, _, rf_out = windows[0]
    step = time[1] - time[0]
    spectrum = np.fft.rfft(rf_out - rf_out.mean())
    bins = np.fft.rfftfreq(rf_out.size, step)
    band = (bins > TONE_HZ - 1e9) & (bins < TONE_HZ + 1e9)
    output_density = math.sqrt(np.mean(2 * np.abs(spectrum[band]) ** 2 * step / rf_out.size))
    model_noise = output_density / (10 ** (model_gains[TONE_HZ] / 20) / 2)

    emit("model_noise_nv_rthz", model_noise * 1e9)
    emit("irep_code0_ua", bias["irep_code0"] * 1e6)
    emit("irep_code31_ua", bias["irep_code31"] * 1e6)
    emit("idd_code0_ma", chain["idd_code0"] * 1e3)
    emit("idd_code31_ma", chain["idd_code31"] * 1e3)
    print(f"transistor gain from the {kind} netlist; model gain from lna_model fitted to {kind} block runs")
    for hz in CHECK_HZ:
        at = int(np.argmin(np.abs(frequency - hz)))
        if abs(frequency[at] - hz) > 1e-6 * hz:
            raise BenchError(f"chain: no point at {hz / 1e9:g} GHz")
        transistors = 20 * np.log10(abs(chain_gain[at]))
        label = f"{hz / 1e9:g}ghz"
        emit(f"transistor_gain_{label}_db", transistors)
        emit(f"model_gain_{label}_db", model_gains[hz])
        emit("gain_err_db" if hz == TONE_HZ else f"gain_err_{label}_db", model_gains[hz] - transistors)
    emit("p1db_in_dbm", p1db)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)

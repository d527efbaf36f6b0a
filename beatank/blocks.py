"""Block simulations that feed the tank model, and the reading of their outputs.

Every load on the tank is driven differentially from its own pair of sources
at the supply, so each admittance below is that of one side, out_p or out_n,
under a differential signal.
"""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from beatank import DataError, SimulationError, cli, wrdata

ROOT = Path(__file__).resolve().parents[1]
BOARD = ROOT / "benches" / "board.spice"
PINS = ROOT / "benches" / "pins.spice"
RX_AC = ROOT / "benches" / "rx_ac.sp"

SWEEP = (100e6, 800e6, 141)
SIDES = ("p", "n")
BITS = 8
# one code for each tail current; code5 adds its step only while code6 and code7 are low
TAIL_CODES = (0, 32, 64, 128, 192)
BIT_PAIRS = tuple((low, high) for low in range(BITS) for high in range(low + 1, BITS))
CHECK_CODES = (127, 255)
NOISE_CODES = (0,) + tuple(1 << bit for bit in range(BITS))
ARRAY_CODES = ((0,) + tuple(1 << bit for bit in range(BITS))
               + tuple((1 << low) | (1 << high) for low, high in BIT_PAIRS) + CHECK_CODES)
TRANSISTOR_CODES = (0, 128, 255)
GAIN_STEPS = (0, 1, 2, 3)
STEP_CODE = 128
MODES = ("rx", "tm")

# noise benches return each output to the supply through one of these, so that
# .noise has a voltage to read
SENSE_OHMS = 1.0

# the board fixture split into the parts that the model adds up
BOARD_PARTS = {
    "board_input": ("Esp", "Esn", "Rsp", "Rsn", "Ccp", "Ccn",
                    "Lkp", "Rkp", "Ckp", "Lkn", "Rkn", "Ckn", "Cpip", "Cpin", "Rstp", "Rstn"),
    "board_inductor": ("Ltp", "Rtp", "Rpp", "Ltn", "Rtn", "Rpn"),
    "board_pads": ("Cpop", "Cpon"),
    "board_mixer": ("Vmix", "XCmp", "XSap", "XSbp", "Rap", "Rbp",
                    "XCmn", "XSan", "XSbn", "Ran", "Rbn"),
}

OUTPUTS = {
    "array": "array.txt",
    "lna": "lna.txt",
    "lna_noise": "lna_noise.txt",
    **{f"array_noise_c{code}": f"array_noise_c{code}.txt" for code in NOISE_CODES},
    "pair": "pair.txt",
    "loads": "loads.txt",
}

ERROR_LINE = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|singular matrix|timestep too small",
                        re.IGNORECASE)
TWO_NODES = set("RCLVI")
FOUR_NODES = set("EGFH")


def sweep():
    start, stop, points = SWEEP
    return np.linspace(start, stop, points)


@dataclass
class Blocks:
    """Block figures on the sweep. Admittances (S) have shape (..., 2, N), the p side first."""

    frequency: np.ndarray
    inductor: np.ndarray
    pads: np.ndarray
    mixer: np.ndarray
    lna_rx: np.ndarray
    lna_tm: np.ndarray
    limiter_rx: np.ndarray
    limiter_tm: np.ndarray
    pair_rx: np.ndarray      # by tail current, in the order of TAIL_CODES
    pair_tm: np.ndarray
    array_off: np.ndarray    # code 0
    array_bit: np.ndarray    # bit k alone on, by bit
    array_pair: np.ndarray   # two bits on, in the order of BIT_PAIRS
    array_check: np.ndarray  # codes of CHECK_CODES as simulated
    array_noise: np.ndarray  # differential short-circuit noise current at NOISE_CODES, A^2/Hz
    gm_pins: np.ndarray      # short-circuit current into each output over the pin voltage
    gm_source: np.ndarray    # the same over the source emf
    reverse: np.ndarray      # pin voltage over a differential output voltage, source at rest
    lna_noise: np.ndarray    # differential short-circuit noise current, A^2/Hz
    step_lna_rx: np.ndarray     # lna_rx at gain steps 1, 2 and 3
    step_gm_pins: np.ndarray    # gm_pins at gain steps 1, 2 and 3
    step_reverse: np.ndarray    # reverse at gain steps 1, 2 and 3


# board fixture

def board_elements(path=BOARD):
    """Element lines of the board subcircuit by name, continuation lines joined."""
    lines = []
    inside = False
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == "board":
            inside = True
            ports = words[2:]
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword.startswith("+"):
            lines[-1] += " " + line.lstrip()[1:]
        elif inside:
            lines.append(line.strip())
    if not inside:
        raise DataError(f"{path}: no board subcircuit")
    return ports, {line.split()[0].lower(): line for line in lines}


def element_nodes(line):
    words = line.split()
    kind = words[0][0].upper()
    if kind in TWO_NODES:
        return words[1:3]
    if kind in FOUR_NODES:
        return words[1:5]
    if kind == "X":
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1]
    raise DataError(f"board element {words[0]}: no rule for its nodes")


def board_parts(path=BOARD):
    """Subcircuits of the board's parts, built from its own element lines.

    Every element must belong to exactly one part, and two parts may share only
    the board's ports, so that the parts add up to the board.
    """
    ports, elements = board_elements(path)
    listed = [name.lower() for names in BOARD_PARTS.values() for name in names]
    missing = sorted(set(elements) - set(listed))
    unknown = sorted(set(listed) - set(elements))
    if missing or unknown or len(listed) != len(set(listed)):
        raise DataError(f"{path}: the board's parts do not match its elements "
                        f"(in no part: {missing or 'none'}, not on the board: {unknown or 'none'})")

    owner = {}
    parts = {}
    for part, names in BOARD_PARTS.items():
        lines = [elements[name.lower()] for name in names]
        nets = {node for line in lines for node in element_nodes(line)}
        for net in nets - set(ports):
            if owner.setdefault(net, part) != part:
                raise DataError(f"{path}: net {net} joins {owner[net]} and {part} inside the board")
        part_ports = [port for port in ports if port in nets]
        parts[part] = (part_ports, "\n".join([f".subckt {part} {' '.join(part_ports)}", *lines, f".ends {part}"]))
    return parts


def instance(name, part, parts, nets):
    part_ports, _ = parts[part]
    return f"{name} {' '.join(nets[port] for port in part_ports)} {part}"


# decks

def deck(title, header, netlist, body, control, parts=None, modes=True):
    lines = [title, f".include {header}", f".include {netlist}", f".include {PINS}"]
    if parts:
        lines += [text for _, text in parts.values()]
    lines += ["", "vsup vdd 0 {vdd}", ""]
    if modes:
        lines += [*mode_sources(), ""]
    lines += [body, ".control", "set num_threads=1", control, ".endc", ".end", ""]
    return "\n".join(lines)


def mode_sources():
    # en and test through 1 kohm, as the whole-circuit benches drive them
    return [
        "ven_rx ens_rx 0 {vdd}", "ren_rx ens_rx en_rx 1k", "vtest_rx tests_rx 0 0", "rtest_rx tests_rx test_rx 1k",
        "ven_tm ens_tm 0 0", "ren_tm ens_tm en_tm 1k", "vtest_tm tests_tm 0 {vdd}", "rtest_tm tests_tm test_tm 1k",
    ]


def drive(tag):
    return [f"vp_{tag} out_p_{tag} 0 dc {{vdd}} ac 1", f"vn_{tag} out_n_{tag} 0 dc {{vdd}} ac 1 180"]


def admittances(tag):
    return [f"let y{side}_{tag} = -i(v{side}_{tag})/v(out_{side}_{tag})" for side in SIDES]


def bias(tag, mode):
    return (f"xbias_{tag} en_{mode} test_{mode} itail_{tag} vbcg_{tag} vbcas_{tag} vbst_{tag} rx_on_{tag} osc_on_{tag} "
            f"bias_ok_{tag} vdd 0 bias")


def code_bits(tag, code):
    pins = " ".join(f"c{bit}_{tag}" for bit in range(BITS))
    bits = " ".join(f"b{bit}_{tag}" for bit in range(BITS))
    return [f"xpins_{tag} {pins} vdd 0 codepins code={code}",
            f"xdrv_{tag} {pins} {bits} vmid_{tag} vdd 0 tune_driver"]


def ac_control(names, output):
    start, stop, points = SWEEP
    return "\n".join([
        f"ac lin {points} {start:g} {stop:g}",
        *names,
        "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
        f"wrdata {output} " + " ".join(name.split()[1] for name in names),
    ])


def array_deck(header, netlist):
    body, names = [], []
    for code in ARRAY_CODES:
        tag = f"c{code}"
        bits = " ".join(f"b{bit}_{tag}" for bit in range(BITS))
        body += [f"* code {code}", *code_bits(tag, code),
                 f"xarray_{tag} out_p_{tag} out_n_{tag} {bits} vmid_{tag} 0 tune_array", *drive(tag), ""]
        names += admittances(tag)
    return deck("Beatank model: tuning array at code 0, each bit alone, each pair of bits and two check codes",
                header, netlist, "\n".join(body), ac_control(names, OUTPUTS["array"]), modes=False)


def array_noise_deck(header, netlist):
    # the kit's switches at zero drain voltage make less noise than 4kT Re(Y), so
    # the array's noise is simulated, not taken from its loss
    body, control = [], []
    start, stop, points = SWEEP
    for number, code in enumerate(NOISE_CODES):
        tag = f"c{code}"
        bits = " ".join(f"b{bit}_{tag}" for bit in range(BITS))
        body += [f"* code {code}", *code_bits(tag, code),
                 f"xarray_{tag} out_p_{tag} out_n_{tag} {bits} vmid_{tag} 0 tune_array",
                 f"vsp_{tag} sp_{tag} 0 dc {{vdd}} ac 1", f"vsn_{tag} sn_{tag} 0 dc {{vdd}}",
                 f"rsp_{tag} out_p_{tag} sp_{tag} {SENSE_OHMS:g} noisy=0",
                 f"rsn_{tag} out_n_{tag} sn_{tag} {SENSE_OHMS:g} noisy=0", ""]

        # each noise analysis makes a spectrum plot and then an integrated one
        control += [f"noise v(out_p_{tag},out_n_{tag}) vsp_{tag} lin {points} {start:g} {stop:g}",
                    f"setplot noise{2 * number + 1}",
                    f"wrdata {OUTPUTS['array_noise_' + tag]} onoise_spectrum"]
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10",
               "* the default sparse solver is kept, because KLU breaks .noise", *control]
    return deck("Beatank model: tuning array noise at code 0 and each bit alone",
                header, netlist, "\n".join(body), "\n".join(control), modes=False)


def step_tag(kind, step):
    """Instance tag of the input stage at a gain step, full gain keeping the plain name."""
    return kind if step == 0 else f"{kind}{step}"


def lna_deck(header, netlist, parts):
    # the oscillator pair loads itail as in the circuit, its outputs held at the supply
    def common(tag, mode, emf, step=0):
        steering = " ".join(f"{line}_{tag}" for line in ("s1", "s2", "s4", "d1", "d2", "d4"))
        return [
            bias(tag, mode),
            f"xlna_{tag} cell_inp_{tag} cell_inn_{tag} out_p_{tag} out_n_{tag} vbcg_{tag} vbcas_{tag} vbst_{tag} "
            f"{steering} vdd 0 lna_cg",
            f"xgp_{tag} g0_{tag} g1_{tag} vdd 0 gainpins gain={step}",
            f"xgd_{tag} g0_{tag} g1_{tag} rx_on_{tag} vbst_{tag} {steering} 0 gain_driver",
            f"xtail_{tag} vdd vdd itail_{tag} 0 0 0 osc_on_{tag} vdd 0 osc_pair",
            instance(f"xin_{tag}", "board_input", parts,
                     {"emf": emf, "rf_inp": f"rf_inp_{tag}", "rf_inn": f"rf_inn_{tag}",
                      "cell_inp": f"cell_inp_{tag}", "cell_inn": f"cell_inn_{tag}", "vss": "0"}),
        ]

    body, names = [], []
    for step in GAIN_STEPS:
        gm, rx = step_tag("gm", step), step_tag("rx", step)
        body += [
            f"* gain step {step}, driven from the source, outputs on the supply through the sense resistors",
            *common(gm, "rx", f"emf_{gm}", step),
            f"vemf_{gm} emf_{gm} 0 dc 0 ac 1",
            f"rsense_p_{gm} out_p_{gm} vdd {SENSE_OHMS:g} noisy=0",
            f"rsense_n_{gm} out_n_{gm} vdd {SENSE_OHMS:g} noisy=0",
            "",
            f"* gain step {step}, output admittance, source at rest",
            *common(rx, "rx", "0", step), *drive(rx), "",
        ]
        names += [
            f"let {step_tag('sense_p', step)} = v(out_p_{gm})", f"let {step_tag('sense_n', step)} = v(out_n_{gm})",
            f"let {step_tag('pin', step)} = v(rf_inp_{gm})-v(rf_inn_{gm})", f"let {step_tag('emf', step)} = v(emf_{gm})",
            *admittances(rx),
            f"let {step_tag('pin_rx', step)} = v(rf_inp_{rx})-v(rf_inn_{rx})",
            f"let {step_tag('out_rx', step)} = v(out_p_{rx})-v(out_n_{rx})",
        ]
    body += ["* output admittance in test mode, source at rest", *common("tm", "tm", "0"), *drive("tm")]
    names += admittances("tm")
    start, stop, points = SWEEP
    control = "\n".join([
        ac_control(names, OUTPUTS["lna"]),
        "",
        "* the default sparse solver is kept, because KLU breaks .noise",
        f"noise v(out_p_gm,out_n_gm) vemf_gm lin {points} {start:g} {stop:g}",
        "setplot noise1",
        f"wrdata {OUTPUTS['lna_noise']} onoise_spectrum",
    ])
    return deck("Beatank model: input stage transconductance, output admittance and noise at each gain step",
                header, netlist, "\n".join(body), control, {"board_input": parts["board_input"]})


def pair_deck(header, netlist):
    body, names = [], []
    for mode in MODES:
        for code in TAIL_CODES:
            tag = f"{mode}{code}"
            steps = " ".join(f"b{bit}_{tag}" for bit in (5, 6, 7))
            body += [f"* {'test' if mode == 'tm' else 'receive'} mode, code {code}", bias(tag, mode),
                     *code_bits(tag, code),
                     f"xosc_{tag} out_p_{tag} out_n_{tag} itail_{tag} {steps} osc_on_{tag} vdd 0 osc_pair",
                     *drive(tag), ""]
            names += admittances(tag)
    return deck("Beatank model: oscillator pair at its five tail currents in test and receive mode",
                header, netlist, "\n".join(body), ac_control(names, OUTPUTS["pair"]))


def loads_deck(header, netlist, parts):
    body, names = [], []
    for mode in MODES:
        tag = f"lim{mode}"
        body += [f"* limiter, {'test' if mode == 'tm' else 'receive'} mode, with the prescaler as its load",
                 bias(tag, mode),
                 f"xlim_{tag} out_p_{tag} out_n_{tag} osc_on_{tag} lim_out_{tag} vdd 0 limiter",
                 f"xpre_{tag} lim_out_{tag} osc_on_{tag} osc_clk_{tag} vdd 0 prescaler",
                 f"xclk_{tag} osc_clk_{tag} vdd 0 clkload", *drive(tag), ""]
        names += admittances(tag)
    for part, tag in (("board_inductor", "ind"), ("board_pads", "pad"), ("board_mixer", "mix")):
        nets = {"out_p": f"out_p_{tag}", "out_n": f"out_n_{tag}", "vdd": "vdd", "vss": "0"}
        body += [f"* {part}", instance(f"x{tag}", part, parts, nets), *drive(tag), ""]
        names += admittances(tag)
    used = {part: parts[part] for part in ("board_inductor", "board_pads", "board_mixer")}
    return deck("Beatank model: limiter, mixer load, pads and tank inductor",
                header, netlist, "\n".join(body), ac_control(names, OUTPUTS["loads"]), used)


def transistor_deck(header, netlist, code, step=0):
    """benches/rx_ac.sp at one code and gain step, with its includes made absolute."""
    lines = RX_AC.read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            line = f".include {ROOT / words[1]}"
        if words[:2] == [".param", "gain=0"]:
            continue
        body.append(line)
    return "\n".join([f"Beatank model: whole circuit on transistors at code {code}, gain step {step}",
                      f".include {header}", f".include {netlist}", f".param code={code}", f".param gain={step}",
                      *body, ""])


def transistor_runs():
    """Code and gain step of every whole-circuit run: full gain at each transistor code, and each step at STEP_CODE."""
    return [(code, 0) for code in TRANSISTOR_CODES] + [(STEP_CODE, step) for step in GAIN_STEPS[1:]]


def transistor_folder(folder, code, step=0):
    return Path(folder) / (f"rx_ac_code{code}" if step == 0 else f"rx_ac_code{code}_gain{step}")


def transistor_sweep():
    """Frequencies of the ac line in benches/rx_ac.sp."""
    for line in RX_AC.read_text().splitlines():
        words = line.lower().split()
        if len(words) == 5 and words[:2] == ["ac", "lin"]:
            return np.linspace(cli.number(words[3]), cli.number(words[4]), int(words[2]))
    raise DataError(f"{RX_AC}: no 'ac lin' line")


def check_sweep(path, table, expected, source):
    if len(table.scale) != len(expected) or not np.allclose(table.scale, expected, rtol=1e-6, atol=0):
        raise DataError(f"{path}: the frequencies are not the {len(expected)} points of {source} "
                        f"({len(table.scale)} found)")


def transistor_output(folder, code, step=0):
    """The whole circuit's rx_ac output at one code and gain step, checked against the bench's sweep."""
    path = transistor_folder(folder, code, step) / "rx_ac.txt"
    check_sweep(path, wrdata.read(path, scale="frequency"), transistor_sweep(), "rx_ac.sp")
    return path


# running

def run_ngspice(deck_path):
    """Run one deck in its own folder and raise on any sign of failure in its log."""
    deck_path = Path(deck_path)
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    errors = [line.strip() for line in log_path.read_text(errors="replace").splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        detail = f": {errors[0]}" if errors else ""
        raise SimulationError(f"{deck_path}: ngspice failed (exit {result.returncode}){detail}, see {log_path}")


def simulate(folder, header, netlist):
    """Write every block deck and the transistor decks into folder and run them one after another."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parts = board_parts()
    decks = {
        "array.sp": array_deck(header, netlist),
        "array_noise.sp": array_noise_deck(header, netlist),
        "lna.sp": lna_deck(header, netlist, parts),
        "pair.sp": pair_deck(header, netlist),
        "loads.sp": loads_deck(header, netlist, parts),
    }
    paths = []
    for name, text in decks.items():
        (folder / name).write_text(text)
        paths.append(folder / name)
    for code, step in transistor_runs():
        run_folder = transistor_folder(folder, code, step)
        run_folder.mkdir(exist_ok=True)
        (run_folder / "rx_ac.sp").write_text(transistor_deck(header, netlist, code, step))
        paths.append(run_folder / "rx_ac.sp")

    # stale outputs must not survive a failed run
    for path in [folder / name for name in OUTPUTS.values()] + [transistor_folder(folder, code, step) / "rx_ac.txt"
                                                                for code, step in transistor_runs()]:
        path.unlink(missing_ok=True)
    for path in paths:
        run_ngspice(path)


# reading

def read_table(folder, key, names):
    path = Path(folder) / OUTPUTS[key]
    table = wrdata.read(path, names, scale="frequency")
    check_sweep(path, table, sweep(), "the model's sweep")
    return table


def sides(table, tag):
    return np.array([table.complex(f"y{side}_{tag}") for side in SIDES])


def noise_current(table, load):
    """Short-circuit noise current of a block from the noise voltage across its sense resistors."""
    spectrum = table.real("onoise_spectrum")
    if np.any(spectrum <= 0):
        raise DataError(f"{table.path}: the output noise is not positive at some frequency")
    return spectrum ** 2 * np.abs(1 / SENSE_OHMS + load) ** 2


def input_stage(lna, step):
    """Output admittance, transconductances and reverse transfer of the input stage at one gain step."""
    def column(name):
        return lna.complex(step_tag(name, step))

    # norton current of each output from its sense resistor and its own admittance
    lna_rx = sides(lna, step_tag("rx", step))
    sense = np.array([column("sense_p"), column("sense_n")])
    short = sense * (1 / SENSE_OHMS + lna_rx)
    pin, emf = column("pin"), column("emf")
    if np.any(pin == 0) or np.any(emf == 0):
        raise DataError(f"{lna.path}: the pin or source voltage is zero at some frequency (gain step {step})")
    return {"lna_rx": lna_rx, "gm_pins": short / pin, "gm_source": short / emf,
            "reverse": column("pin_rx") / column("out_rx")}


def read(folder):
    folder = Path(folder)
    tags = [f"c{code}" for code in ARRAY_CODES]
    array = read_table(folder, "array", [f"y{side}_{tag}" for tag in tags for side in SIDES])

    lna = read_table(folder, "lna", [step_tag(name, step) for step in GAIN_STEPS
                                     for name in ("sense_p", "sense_n", "pin", "emf", "pin_rx", "out_rx")]
                     + [f"y{side}_{step_tag('rx', step)}" for step in GAIN_STEPS for side in SIDES]
                     + [f"y{side}_tm" for side in SIDES])
    noise = read_table(folder, "lna_noise", ["onoise_spectrum"])

    pair_tags = [f"{mode}{code}" for mode in MODES for code in TAIL_CODES]
    pair = read_table(folder, "pair", [f"y{side}_{tag}" for tag in pair_tags for side in SIDES])

    load_tags = ["limrx", "limtm", "ind", "pad", "mix"]
    loads = read_table(folder, "loads", [f"y{side}_{tag}" for tag in load_tags for side in SIDES])

    steps = [input_stage(lna, step) for step in GAIN_STEPS]
    lna_rx = steps[0]["lna_rx"]
    mean = 0.5 * (lna_rx[0] + lna_rx[1])

    array_noise = []
    for code in NOISE_CODES:
        table = read_table(folder, f"array_noise_c{code}", ["onoise_spectrum"])
        load = sides(array, f"c{code}").mean(axis=0)
        array_noise.append(noise_current(table, load))

    return Blocks(
        frequency=array.scale,
        inductor=sides(loads, "ind"),
        pads=sides(loads, "pad"),
        mixer=sides(loads, "mix"),
        lna_rx=lna_rx,
        lna_tm=sides(lna, "tm"),
        limiter_rx=sides(loads, "limrx"),
        limiter_tm=sides(loads, "limtm"),
        pair_rx=np.array([sides(pair, f"rx{code}") for code in TAIL_CODES]),
        pair_tm=np.array([sides(pair, f"tm{code}") for code in TAIL_CODES]),
        array_off=sides(array, "c0"),
        array_bit=np.array([sides(array, f"c{1 << bit}") for bit in range(BITS)]),
        array_pair=np.array([sides(array, f"c{(1 << low) | (1 << high)}") for low, high in BIT_PAIRS]),
        array_check=np.array([sides(array, f"c{code}") for code in CHECK_CODES]),
        gm_pins=steps[0]["gm_pins"],
        gm_source=steps[0]["gm_source"],
        reverse=steps[0]["reverse"],
        lna_noise=noise_current(noise, mean),
        step_lna_rx=np.array([step["lna_rx"] for step in steps[1:]]),
        step_gm_pins=np.array([step["gm_pins"] for step in steps[1:]]),
        step_reverse=np.array([step["reverse"] for step in steps[1:]]),
        array_noise=np.array(array_noise),
    )

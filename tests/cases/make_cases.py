"""Generates the .dat inputs beside this script from closed-form responses.

The files follow the table format of ngspice wrdata (wr_singlescale,
wr_vecnames, numdgt=7). Rerun after changing a constant:
python3 tests/cases/make_cases.py
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# parallel RLC tank driven by a transconductance
TANK_F0 = 321.7e6
TANK_Q = 14.0
TANK_R = 900.0
TANK_GM = 0.02
TANK_L = TANK_R / (2 * np.pi * TANK_F0 * TANK_Q)
TANK_C = 1 / ((2 * np.pi * TANK_F0) ** 2 * TANK_L)
SWEEP = np.linspace(100e6, 800e6, 351)
INPUT_OHMS = 25.0

# two tones of unequal amplitude
TONES = ((300e6, 0.2, 0.4), (330e6, 0.05, -1.1))
TONE_DC = 0.3
TONE_WINDOW = (20e-9, 110e-9)

# receive transient
RX_FREQ = 320e6
RX_PIN = 5e-3
RX_GAIN_DB = 24.0
RX_POWER = (5e-3, 21.6e-3, 2e-3)
RX_SETTLED = 10e-9
RX_WINDOW = (30e-9, 90e-9)

# tanh compression stepped through the powers
P1DB_FREQ = 320e6
P1DB_POWERS = (-40, -22, -19, -17, -16, -15, -14, -12)
P1DB_STEP = 12e-9
P1DB_SETTLE = 2e-9
P1DB_OUT_LIMIT = 1.6
P1DB_SLOPE = 6.3

# device-voltage groups of the stepped transient, each base + slope * |out|
# osc_pair takes over from cascode and reaches 1.98 V between -16 and -15 dBm,
# while on_switch passes 1.98 V early and must not count
P1DB_GROUPS = {
    "cascode": (1.05, 0.7),
    "steering": (1.0, 0.3),
    "common_gate": (0.85, 0.1),
    "osc_pair": (0.95, 1.1),
    "array_off": (0.99, 0.6),
    "limiter": (0.0, 0.02),
    "mixer": (1.2, 0.6),
    "on_switch": (1.97, 0.05),
}

# balanced source into one pin network a side: coupling cap, then the
# input resistance with pad capacitance and a choke across it
PIN_SOURCE = 25.0
PIN_COUPLING = 1e-9
PIN_R = 18.0
PIN_C = 1.2e-12
PIN_CHOKE = 780e-9
PIN_CHOKE_R = 2.0


# tank model: block outputs with an ideal parallel RLC on each side, in the
# files and vectors that beatank.blocks reads
MODEL_SWEEP = np.linspace(100e6, 800e6, 141)
MODEL_L = 15e-9
MODEL_R = 600.0
MODEL_C = 6.0e-12
MODEL_UNIT = 0.14e-12
MODEL_GM = 0.02
MODEL_PIN_RATIO = 0.4
MODEL_LNA_G = 2e-5
MODEL_LNA_C = 0.1e-12
MODEL_LNA_NOISE = 2e-23
MODEL_ARRAY_NOISE = 1e-24
MODEL_TEST_G = 1e-4
MODEL_TEST_C = 80e-15
MODEL_TAIL_CODES = (0, 32, 64, 128, 192)
MODEL_PAIR_G = (4e-3, 4.5e-3, 5e-3, 6e-3, 7e-3)
MODEL_PAIR_C = 50e-15
MODEL_SENSE = 1.0
MODEL_BIT_PAIRS = [(low, high) for low in range(8) for high in range(low + 1, 8)]
MODEL_NOISE_CODES = [0] + [1 << bit for bit in range(8)]
MODEL_ARRAY_CODES = MODEL_NOISE_CODES + [(1 << low) | (1 << high) for low, high in MODEL_BIT_PAIRS] + [127, 255]
MODEL_RX_SWEEP = np.linspace(100e6, 800e6, 701)
# current reaching the tank at gain steps 1 to 3, a little off the ideal halves
MODEL_STEP_FRACTIONS = (0.49, 0.245, 0.12)


def model_blocks(frequency=MODEL_SWEEP):
    """Admittances of each block for both sides, as the fields of beatank.blocks.Blocks."""
    omega = 2j * np.pi * frequency

    def both(values):
        return np.array([values, values])

    def array(code):
        return both(omega * code * MODEL_UNIT)

    pair_tm = np.array([both(-conductance + omega * MODEL_PAIR_C) for conductance in MODEL_PAIR_G])
    lna_rx = both(MODEL_LNA_G + omega * MODEL_LNA_C)
    zero = both(0 * omega)
    return {
        "frequency": frequency,
        "inductor": both(1 / (omega * MODEL_L) + 1 / MODEL_R),
        "pads": both(omega * MODEL_C),
        "mixer": zero,
        "lna_rx": lna_rx,
        "lna_tm": both(MODEL_TEST_G + omega * MODEL_TEST_C),
        "limiter_rx": zero,
        "limiter_tm": zero,
        "pair_rx": np.array([both(omega * MODEL_PAIR_C)] * len(MODEL_TAIL_CODES)),
        "pair_tm": pair_tm,
        "array_off": array(0),
        "array_bit": np.array([array(1 << bit) for bit in range(8)]),
        "array_pair": np.array([array((1 << low) | (1 << high)) for low, high in MODEL_BIT_PAIRS]),
        "array_check": np.array([array(127), array(255)]),
        "array_noise": np.full((9, frequency.size), MODEL_ARRAY_NOISE),
        "gm_pins": both(MODEL_GM + 0 * omega) * np.array([[1], [-1]]),
        "gm_source": both(MODEL_GM * MODEL_PIN_RATIO + 0 * omega) * np.array([[1], [-1]]),
        "reverse": 0 * omega,
        "lna_noise": np.full(frequency.size, MODEL_LNA_NOISE),
        "step_lna_rx": np.array([lna_rx] * 3),
        "step_gm_pins": np.array([fraction * both(MODEL_GM + 0 * omega) * np.array([[1], [-1]])
                                  for fraction in MODEL_STEP_FRACTIONS]),
        "step_reverse": np.array([0 * omega] * 3),
    }


def model_receive(code, frequency):
    """Admittance of one side in receive mode."""
    omega = 2j * np.pi * frequency
    capacitance = MODEL_C + code * MODEL_UNIT + MODEL_LNA_C + MODEL_PAIR_C
    return 1 / (omega * MODEL_L) + 1 / MODEL_R + MODEL_LNA_G + omega * capacitance


def write_model_case(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    frequency = MODEL_SWEEP
    data = model_blocks(frequency)

    def sides(tag, values):
        return {f"yp_{tag}": values[0], f"yn_{tag}": values[1]}

    array = {}
    by_code = {0: data["array_off"], 127: data["array_check"][0], 255: data["array_check"][1]}
    by_code.update({1 << bit: data["array_bit"][bit] for bit in range(8)})
    by_code.update({(1 << low) | (1 << high): data["array_pair"][number]
                    for number, (low, high) in enumerate(MODEL_BIT_PAIRS)})
    for code in MODEL_ARRAY_CODES:
        array.update(sides(f"c{code}", by_code[code]))
    write(folder / "array.txt", "frequency", frequency, array)

    # noise voltage across the sense resistors, which the reader turns back into current
    for code in MODEL_NOISE_CODES:
        load = by_code[code].mean(axis=0)
        spectrum = np.sqrt(MODEL_ARRAY_NOISE) / np.abs(1 / MODEL_SENSE + load)
        write(folder / f"array_noise_c{code}.txt", "frequency", frequency, {"onoise_spectrum": spectrum})

    lna_rx = data["lna_rx"]
    emf = np.ones(frequency.size, dtype=complex)
    pin = MODEL_PIN_RATIO * emf
    columns = {}
    for step, fraction in enumerate((1.0,) + MODEL_STEP_FRACTIONS):
        def name(base):
            return base if step == 0 else f"{base}{step}"

        sense = fraction * data["gm_pins"] * pin / (1 / MODEL_SENSE + lna_rx)
        columns.update({name("sense_p"): sense[0], name("sense_n"): sense[1], name("pin"): pin, name("emf"): emf,
                        **sides(name("rx"), lna_rx), name("pin_rx"): 0 * emf, name("out_rx"): 2 * emf})
    write(folder / "lna.txt", "frequency", frequency, {**columns, **sides("tm", data["lna_tm"])})
    spectrum = np.sqrt(MODEL_LNA_NOISE) / np.abs(1 / MODEL_SENSE + lna_rx.mean(axis=0))
    write(folder / "lna_noise.txt", "frequency", frequency, {"onoise_spectrum": spectrum})

    pair = {}
    for mode, values in (("rx", data["pair_rx"]), ("tm", data["pair_tm"])):
        for step, code in enumerate(MODEL_TAIL_CODES):
            pair.update(sides(f"{mode}{code}", values[step]))
    write(folder / "pair.txt", "frequency", frequency, pair)

    write(folder / "loads.txt", "frequency", frequency, {
        **sides("limrx", data["limiter_rx"]), **sides("limtm", data["limiter_tm"]),
        **sides("ind", data["inductor"]), **sides("pad", data["pads"]), **sides("mix", data["mixer"]),
    })

    # the whole circuit as rx_ac.sp writes it, with the same tank
    emf = np.ones(MODEL_RX_SWEEP.size, dtype=complex)
    pin = MODEL_PIN_RATIO * emf
    runs = [(code, 1.0, f"rx_ac_code{code}") for code in (0, 128, 255)]
    runs += [(128, fraction, f"rx_ac_code128_gain{step}") for step, fraction in enumerate(MODEL_STEP_FRACTIONS, 1)]
    for code, fraction, name in runs:
        run = folder / name
        run.mkdir(exist_ok=True)
        write(run / "rx_ac.txt", "frequency", MODEL_RX_SWEEP, {
            "out": fraction * 2 * MODEL_GM * pin / model_receive(code, MODEL_RX_SWEEP),
            "pin": pin,
            "term": emf / 3,
            "emf": emf,
        })


def tank_impedance(frequency):
    omega = 2 * np.pi * frequency
    return 1 / (1 / TANK_R + 1 / (1j * omega * TANK_L) + 1j * omega * TANK_C)


def pin_voltage(frequency):
    # steep and delayed, so that a peak taken on out alone lands elsewhere
    return 0.5 * (TANK_F0 / frequency) ** 6 * np.exp(-2j * np.pi * frequency * 0.3e-9)


def pin_side_impedance(frequency):
    omega = 2 * np.pi * frequency
    choke = PIN_CHOKE_R + 1j * omega * PIN_CHOKE
    return 1 / (1 / PIN_R + 1j * omega * PIN_C + 1 / choke)


def emf_amplitude(power_dbm):
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (power_dbm / 10))


def p1db_windows():
    return [(index * P1DB_STEP + P1DB_SETTLE, (index + 1) * P1DB_STEP) for index in range(len(P1DB_POWERS))]


def jittered_time(stop, step, seed):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.7, 1.3, int(stop / step * 1.1) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def write(path, scale_name, scale, vectors):
    names = [scale_name]
    columns = [scale]
    for vector, values in vectors.items():
        if np.iscomplexobj(values):
            names += [vector, vector]
            columns += [values.real, values.imag]
        else:
            names.append(vector)
            columns.append(values)
    lines = [" " + "".join(f"{label:<15}" for label in names)]
    for row in np.column_stack(columns):
        lines.append("".join(f"{value: .7e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    pin = pin_voltage(SWEEP)
    emf = np.ones_like(SWEEP, dtype=complex)
    write(HERE / "rlc_tank.dat", "frequency", SWEEP, {
        "out": TANK_GM * tank_impedance(SWEEP) * pin,
        "pin": pin,
        "term": emf * INPUT_OHMS / (INPUT_OHMS + 50),
        "emf": emf,
    })

    time = jittered_time(120e-9, 50e-12, seed=1)
    out = TONE_DC + sum(a * np.cos(2 * np.pi * f * time + phase) for f, a, phase in TONES)
    write(HERE / "two_tone.dat", "time", time, {"out": out})

    # cut mid-row, as when ngspice is killed while writing
    text = (HERE / "two_tone.dat").read_text()
    (HERE / "truncated.dat").write_text(text[: len(text) - 25])
    (HERE / "empty.dat").write_text("")

    time = jittered_time(100e-9, 40e-12, seed=2)
    angle = 2 * np.pi * RX_FREQ * time
    idle, active, ripple = RX_POWER
    write(HERE / "rx_tran.dat", "time", time, {
        "out": RX_PIN * 10 ** (RX_GAIN_DB / 20) * np.sin(angle + 2.0),
        "pin": RX_PIN * np.sin(angle) + 0.9,
        "supply_power": np.where(time < RX_SETTLED, idle, active + ripple * np.sin(2 * angle)),
    })

    time = jittered_time(len(P1DB_POWERS) * P1DB_STEP, 40e-12, seed=3)
    step = np.minimum((time / P1DB_STEP).astype(int), len(P1DB_POWERS) - 1)
    emf = emf_amplitude(np.array(P1DB_POWERS, dtype=float))[step] * np.sin(2 * np.pi * P1DB_FREQ * time)
    out = P1DB_OUT_LIMIT * np.tanh(P1DB_SLOPE * emf)
    vectors = {"out": out, "emf": emf}
    for name, (base, slope) in P1DB_GROUPS.items():
        vectors[name] = base + slope * np.abs(out)
    write(HERE / "p1db_tanh.dat", "time", time, vectors)

    # differential quantities, as rx_ac.sp writes them
    side = pin_side_impedance(SWEEP)
    series = 1 / (2j * np.pi * SWEEP * PIN_COUPLING)
    half = 0.5 / (PIN_SOURCE + series + side)
    pin = 2 * half * side
    write(HERE / "pin_network.dat", "frequency", SWEEP, {
        "out": TANK_GM * tank_impedance(SWEEP) * pin,
        "pin": pin,
        "term": 2 * half * (series + side),
        "emf": np.ones_like(SWEEP, dtype=complex),
    })

    write_model_case(HERE / "model_rlc")


if __name__ == "__main__":
    main()

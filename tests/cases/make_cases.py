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


if __name__ == "__main__":
    main()

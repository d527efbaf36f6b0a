# Test inputs

The `.dat` files here are tables in the format of ngspice `wrdata` (with `wr_singlescale`, `wr_vecnames` and `option numdgt=7`).

| File | Made by | Content |
|---|---|---|
| rlc_tank.dat | make_cases.py | AC response of a parallel RLC tank driven by a transconductance, with a 25 ohm input |
| two_tone.dat | make_cases.py | Two tones of unequal amplitude on a DC level, on a jittered time grid |
| rx_tran.dat | make_cases.py | Input and output tones and a supply power that steps up before the window |
| p1db_tanh.dat | make_cases.py | A tone stepped through eight powers into a tanh compression, with device-voltage groups that rise with the output |
| pin_network.dat | make_cases.py | The tank of rlc_tank.dat behind a balanced 50 ohm source, a 1 nF coupling capacitor and an 18 ohm input with pad capacitance and a choke on each side |
| cosim_seq.sp | by hand | The sequencer's d_cosim wrapper between bridges, from start code 128 with a 40 MHz osc_clk |
| parallel.spice | by hand | A two-bit array as Magic extracts it, fingers written both ways round, for the parallel merge |
| truncated.dat | make_cases.py | two_tone.dat with its last row cut short |
| empty.dat | make_cases.py | An empty file |
| model_rlc/ | make_cases.py | Block outputs for beatank.model in the names and sweep that beatank.blocks reads: an ideal parallel RLC tank on each side, a binary array of ideal capacitors, five tail currents of known negative conductance, constant noise currents, and the whole circuit's rx_ac output at codes 0, 128 and 255 for the same tank |
| rlc_ngspice_ac.dat, rlc_ngspice_tran.dat | rlc_ngspice.sp | The same kind of tank and two tones, written by ngspice itself |

The generated files are regenerated with `python3 tests/cases/make_cases.py`, and the ngspice ones with `cd tests/cases && ngspice -b rlc_ngspice.sp`.

# Long records on the model channel

## Design

The records that are too long for CI run on the Verilog-A model channel described in "Behavioural channel model" (section Design), at the corners tt, slow_cold and fast_hot of the specification. Each corner is one run of the command bench `long` in `benches/long.toml`, which includes the locked corners and rows and holds the same library, drawn section and simulator options as the sign-off configuration. The bench runs `python3 -m mbagmc.long`, which works as follows:

1. The model cells are extracted from transistors at the corner (`model.extract`), including their noise parameters and the wiring of the extracted biquad_1.
2. The trim code is searched on transistors at 27 C and 2.5 V (`benches.search`), as in every trimmed bench, and held.
3. The model channel's AC response at that code sets every drive level, so each record is stated at the output. A `.noise` of the model channel at the same corner and code gives the input-referred density for the spectrum.
4. The four records below are run, one ngspice at a time with one thread each.
5. The model channel's cutoff is taken in both modes over -40, 27 and 85 C and 2.375, 2.5 and 2.625 V at the corner's process and the held code, with the cells characterised afresh at each point (section Both bandwidths).
6. dc_servo is characterised at the corner, and the two records of the servo mode (section Servo mode) are run.

Every deck drives the channel through 500 Ω per side from a 1.50 V common mode and loads each output with 2 pF, as the model bench does. The model decks run at reltol 1e-7. Step counts, windows and the noise seed are fixed constants at the top of `mbagmc/long.py`, and no run is limited by time.

| Record | Stimulus | Measurement | Printed figures |
|---|---|---|---|
| two-tone IM3 | 200 and 250 kHz at equal output levels of 10, 20, 40, 70, 100, 150, 200 and 300 mV differential peak per tone, 100 µs at a 2 ns step | worse of 2f1 - f2 and 2f2 - f1 against the weaker tone over 60 to 100 µs | `im3_<level>_dbc`, `im3_<level>_iip3_mv`, `iip3_mv` |
| blocker desensitisation | 100 kHz wanted tone at 20 mV differential peak out, 4 MHz blocker at the input, 30 µs at a 2 ns step | fall of the wanted tone over 10 to 30 µs against its level with no blocker | `wanted_reference_mv`, `blocker_1db_mvpp` |
| long spectrum | 100 kHz tone at 200 mVpp differential out, with seeded noise at the input | 2^16 points, 4-term Blackman-Harris window | `spectrum_*` |
| HD3 against amplitude | 100 kHz tone at 50, 100, 150, 200, 300 and 400 mVpp differential out, 60 µs at a 2 ns step | third harmonic over 40 to 60 µs | `hd3_<amplitude>pp_dbc` |

The input-referred intercept is A_in 10^(-IM3/40), with A_in the differential source peak per tone. It is given only at levels where IM3 rises 2 ± 0.25 dB per dB of input on every segment to a neighbouring level, and `iip3_mv` is the median of those levels. A two-tone run whose tones come out more than 1 dB off their level is marked as overloaded.

The blocker level is found by bisection on a log scale between 40 mVpp and 8 Vpp differential at the input. After the two ends, exactly 10 halvings are run (12 transients), and the result is the geometric middle of the last bracket, which is within ±0.26%. The run fails if the ends do not bracket a 1 dB fall.

The spectrum is sampled at 20.04 MS/s, so the record of 65 536 points holds 327 whole periods of the tone, and the tone and its harmonics fall on bins. It starts after 4096 points (204 µs) of settling. Each harmonic up to the ninth is summed over ±4 bins. The floor is the mean power of the bins from 10 kHz to 1 MHz outside the lobes of the tone and its harmonics, and the SNR is taken over the same band.

## Noise in the spectrum

Devices are silent in a transient, so the noise in the spectrum comes from one seeded source at the input, sized from the model channel's own `.noise` at the same corner and code. The `.noise` has noiseless source resistors, so the source is excluded as in the `noise` bench. The script draws Gaussian samples with numpy's `default_rng` and seed 7, shapes them in frequency to the input-referred density (interpolated on log scales from 100 Hz to 1 MHz, and held flat outside that range), and writes them as a piecewise-linear file that an XSPICE `filesource` plays at the spectrum's sample rate. The record is split into equal halves of opposite sign at the two inputs, so the noise is purely differential. `trnoise` is not used, because it cannot be seeded.

Above 1 MHz the input-referred density rises steeply, because the output stage's own noise is referred back through the filter's stopband. Fed at the input, that density would put tens of millivolts into gin, so it is held at its 1 MHz value instead. From 1 MHz up the record's floor therefore lies below the model's `.noise` output density, by 1 dB at 1 MHz, 5 dB at 1.5 MHz and 11 dB at 2 MHz (slow_cold). From 10 kHz to 1 MHz the record's floor agrees with the `.noise` output density within 0.2 dB at every corner (`spectrum_floor_error_db`). Narrower bands scatter by a few dB, as expected from one record of Gaussian noise.

## Servo mode

Two records run on the model channel with the servo on (`servo=1` on `mbagmc_model`). The servo's parameters are fitted by `model_servo.characterise`, the same fit that the model_servo bench uses (see "Behavioural channel model", section DC-offset servo), and written into the `servo_cell` card.

The step record starts from the operating point with no input. A 30 mV differential step with a 10 ns edge is applied at the sources 20 µs into the run, which then continues for 6 ms after the step. The solver chooses its own steps, which ngspice keeps at or below the 1 µs print step. The final value is an operating point with the step held, taken in the same run. The peak is the largest output after the step. Each settling time runs from the edge to the last time the output lies outside 1 mV or 0.1 mV of the final value, interpolated between the two samples on either side.

The temperature record runs at -40, 27 and 85 C at the corner's process and supply and at the held code. Away from the corner's own temperature, the gm cells and dc_servo are characterised again at that temperature in a folder `servo_<temp>` beside the run, so that the cell and servo parameters and the `.temp` of the model deck all belong to one temperature. The high-pass corner is read from an AC sweep from 10 Hz to 20 MHz, as in the model_servo bench, and printed in a table beside the fitted parameters and the first-order estimate (g_s / G) / (2π R_i C_i).

Every operating point with the servo on must converge by itself. A run whose log shows a fall-back to a transient operating point fails.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| held code | 3 | 0 | 7 |
| step: peak, mV | 33.22 | 33.36 | 33.04 |
| step: time of the peak after the step, µs | 0.90 | 0.87 | 0.92 |
| step: final value, µV | 5.10 | 3.36 | 9.29 |
| step: within 1 mV of the final value, ms | 1.257 | 2.027 | 0.741 |
| step: within 0.1 mV of the final value, ms | 2.110 | 3.401 | 1.244 |
| high-pass corner at -40 C, kHz | 0.3683 | 0.2675 | 0.5454 |
| high-pass corner at 27 C, kHz | 0.4310 | 0.3120 | 0.6390 |
| high-pass corner at 85 C, kHz | 0.4908 | 0.3549 | 0.7304 |

The step first follows the low-pass response, with its overshoot near 1 µs, and then decays with a single time constant of 0.37 ms at tt (0.60 ms at slow_cold, 0.22 ms at fast_hot), which is the high-pass corner at the corner's own temperature. The final value is the step over the loop gain A g_s / G, within 1%.

The high-pass corner rises by 33 to 34% from -40 to 85 C at every corner. It follows R_i, which falls by 25% over that range, while C_i and g_s / G change by less than 1%. The model's corner and the first-order estimate agree within 0.2%.

| Temperature | R_i, MΩ | C_i, pF | A, dB | g_s, µS | I_max, µA | g_s / G |
|---|---|---|---|---|---|---|
| tt, -40 C | 2.2063 | 25.011 | 95.52 | 15.927 | 12.299 | 0.1277 |
| tt, 27 C | 1.8965 | 25.016 | 93.18 | 15.876 | 15.769 | 0.1285 |
| tt, 85 C | 1.6571 | 25.022 | 90.40 | 15.629 | 18.658 | 0.1280 |

These figures come from `make long` on commit 6b4a12e, with no file differing from it, which ran the three corners side by side in 1 min 42 s. They are copied from `build/long/table.md` and `build/long/C/records.json`.

## Both bandwidths

The grid record takes the model channel's cutoff with `bw=0` and `bw=1` at -40, 27 and 85 C and 2.375, 2.5 and 2.625 V, at the corner's process and the held code. Away from the corner's own temperature and supply, the cells and twins are characterised again at that point in a folder `grid_<temp>_<supply>` beside the run, as for the servo's temperature record. It prints `cutoff_<temp>_<supply>_mhz` and `wide_cutoff_<temp>_<supply>_mhz` at each point, and a table with the ratio of the two cutoffs and the 2 MHz mode's attenuation at 8 MHz.

The figures below come from `make long-tt`, `make long-slow_cold` and `make long-fast_hot`, run one after another on commit 33600bd, then `python3 -m mbagmc.long collect build/long tt slow_cold fast_hot`. One corner took 3.5 to 4.3 minutes, of which the eight extra characterisations of the grid take about 1.5 minutes. The other records of that run lie within 0.3 dB and 2% of the table under Results, apart from IM3 at 300 mV per tone (-1.3 dBc at tt, +12.6 dBc at slow_cold, both overloaded, and -20.6 dBc at fast_hot).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| held code | 3 | 0 | 7 |
| 1 MHz mode cutoff, -40 to 85 C, 2.375 to 2.625 V, MHz | 0.9839 to 1.0089 | 0.9980 to 1.0284 | 0.9696 to 0.9936 |
| 2 MHz mode cutoff, same conditions, MHz | 1.9683 to 2.0175 | 1.9968 to 2.0567 | 1.9398 to 1.9879 |
| 2 MHz over 1 MHz cutoff, same conditions | 1.9996 to 2.0008 | 1.9998 to 2.0010 | 2.0006 to 2.0009 |
| 2 MHz mode attenuation at 8 MHz, least, dB | 48.3 | 47.7 | 48.8 |

The supply moves either cutoff by less than 0.1%, and temperature by 2.5% from -40 to 85 C. The model keeps the ratio within 0.1% of 2, while the transistors' `model` bench gives 1.984 at slow_cold (see "Behavioural channel model", section 2 MHz mode). The model's 2 MHz figures can therefore read up to 2% high at code 0.

## Running the records

You run all three corners side by side with

    make long

which builds the model and the layout if needed, runs `signoff sim benches/long.toml long --corner C --out build/long/C/signoff` for each corner (`make long-tt` runs one), and then `python3 -m mbagmc.long collect build/long tt slow_cold fast_hot`. The make target exits non-zero when any corner's run fails, and the collect step fails when a corner's records are missing. Each corner's run log is `build/long/C/run.log`, and its decks and logs are under `build/long/C/signoff/spec/long/C/`.

| Output | Contents |
|---|---|
| `build/long/C/records.json` | every figure and sweep point of the corner, the cell parameters, the commit and the files that differed from it |
| `build/long/C/im3.txt`, `hd3.txt`, `spectrum_power.txt` | the sweeps and the spectrum (V² per bin) as columns |
| `build/long/C/servo_step.txt` | the servo step response, resampled, against the time after the step |
| `build/long/table.md` | the table below, generated by the collect step |
| `doc/long_im3.png`, `doc/long_blocker.png`, `doc/long_spectrum.png`, `doc/long_hd3.png`, `doc/long_servo_step.png` | plots generated by the collect step, each stamped with that and the commit |

The plots need matplotlib under `python3`. It was present on this machine, but the project's own install step does not install it. Without it the collect step prints that no plots were drawn and writes everything else.

## Results

The figures come from `make long` on commit c0a783c, with no file differing from it. biquad_1 was simulated from its extraction, and the cells' noise parameters were extracted at each corner. One corner took about 75 s, and `make long` took 83 s with the three corners side by side. The table is copied from `build/long/table.md`.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| trim code | 2 | 0 | 6 |
| IM3 at 10 mV peak per tone, dBc | -91.8 | -86.7 | -94.8 |
| IM3 at 100 mV peak per tone, dBc | -50.0 | -43.5 | -53.6 |
| IM3 at 300 mV peak per tone, dBc | -4.1 (overloaded) | 14.6 (overloaded) | -21.7 |
| IIP3, mV differential peak per tone | 1972 | 1466 | 2341 |
| levels used for IIP3, mV peak per tone | 10 to 40 | 10 to 40 | 10 to 70 |
| 4 MHz blocker for 1 dB, mVpp differential at the input | 607 | 461 | 735 |
| spectrum HD3, dBc | -61.4 | -56.0 | -64.7 |
| spectrum THD, dBc | -61.4 | -56.0 | -64.6 |
| spectrum SFDR, dB | 61.4 | 56.0 | 64.6 |
| output floor, 10 kHz to 1 MHz, nV/√Hz | 36.3 | 33.2 | 37.4 |
| floor against the model's `.noise`, dB | +0.16 | +0.14 | +0.18 |
| SNR, 10 kHz to 1 MHz, dB | 65.8 | 66.6 | 65.6 |
| HD3 at 50 mVpp, dBc | -85.9 | -80.9 | -89.0 |
| HD3 at 200 mVpp, dBc | -61.3 | -56.0 | -64.5 |
| HD3 at 400 mVpp, dBc | -47.6 | -40.7 | -51.4 |

`make long` on commit 6b4a12e, after the C_fix re-size and with the held codes at 3, 0 and 7, gives every figure of this table within 0.5 dB of the values above and the IIP3 within 2.3%, apart from IM3 at 300 mV per tone (-2.0 dBc at tt and +10.1 dBc at slow_cold, both overloaded, and -21.0 dBc at fast_hot). The floor moved by less than 1%. Its full table is `build/long/table.md` of that run.

IM3 rises 2.0 to 2.1 dB per dB up to 40 mV per tone, and faster above. At 300 mV per tone (600 mV at the peak of the envelope) the channel is overloaded at tt and slow_cold. The tones come out at 466 and 209 mV at tt, and at 431 and 40 mV at slow_cold, so the IM3 figure there describes the overload and not a third-order product. HD2 and the even harmonics read -87 to -95 dBc, which is the noise in their lobes, because the model has no even-order term. HD3 at 200 mVpp lies within 0.6 dB of the transistor `distortion` figures given in "Behavioural channel model" (section Comparison).

At slow_cold the wanted tone falls 0.26 dB with a 292 mVpp blocker and 2.3 dB with 566 mVpp, so the knee is sharp (`doc/long_blocker.png`).

## Limits

- Every record is on the model channel. None was run on transistors, and none with mismatch.
- The model holds each node pair's common mode ideally and has no supply, so overload is set by the cells' current limits alone.
- The noise above 1 MHz in the spectrum is understated, as described above.
- The servo records carry the servo model's own limits (no noise, offset, integrator swing or injector capacitance).
- The crossings of the specification's ranges (for example ff at 85 C and 2.375 V) were not run, apart from the supply and temperature grid of both bandwidths at each corner's process.

# figslope

figslope is a SKY130 hard macro for a processor's clock-skew and droop monitors. It is a
dual-slope time-stretching TDC: a start-to-stop interval dT of 0.1 to 1.5 ns becomes a count with
a 31 ps step. It sleeps between bursts and gives a correct first code within 300 ns of waking.

I1 (40 uA) charges C1 (150 fF) from start to stop. At stop, I2 = I1/16 charges C2 = 8 C1 until a
comparator sees the two ramps meet, 129 dT after start. A counter on the 250 MHz clock resolves
that time in 4 ns counts, which is 31 ps at the input. The gain is set by ratios: I1 is four
identical PMOS source units in parallel and I2 the other four in series, and C1 is the centre unit
of a 3 by 3 MIM array whose other eight units form C2. Absolute current and capacitance cancel.
At wake the sources' gate rises from VSSA to its working point, driven by the reference diode's
excess current, and passes it by 11 to 15 mV at tt and ss_cold before it settles (bench startup),
so the first conversion needs no calibration.

```
             start  stop                       sleep  clk  rst_n
               |     |                           |     |     |
         +-----v-----v------+ started, stopped +-v-----v-----v----------+
         | sources          |----------------->| figslope_ctrl (SV)     |--> code[7:0]
         | edge latches,    |  clear           | counter, arm, stop,    |--> valid, over
         | unit array,      |<-----------------| reset, wake sequencing |--> ready
         | steering pairs   |                  +---^-------------+------+
         +--+--------+------+                      | crossed     | sleep_held
        I1  |        | I2                          |             | (pin OR flag)
         +--v--------v--+                 +--------+----+        |
         | caparray     |  ramp1, ramp2   | comparator  |        |
         | C1 = 150 fF  |---------------->| PMOS input, |        |
         | C2 = 8 C1    |                 | auto-zeroed |        |
         +--^-----------+                 +-----^-------+        |
            |  +----------+                     | ibias          |
            +--| resetsw  |               +-----+----------+     |
               +----------+               | bias           |<----+
                                          | beta multiplier|--> source_gate
                                          +----------------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.62 to 1.98 V |
| VPWR, VGND | supply | logic supply, the same supply as VDDA at separate pins, joined within 50 mV |
| start, stop | in | rising edges bound dT, caught by edge latches, so pulses of 1 ns or more serve |
| clk | in | 250 MHz counting clock; must run through sleep and wake |
| rst_n | in | asynchronous reset of the logic, active low |
| sleep | in | high is power-down; sets a flag in the logic asynchronously, and the OR of pin and flag (sleep_held) clamps the bias and turns the steering off |
| code[7:0] | out | count from start to crossing; a stop less than about two clocks before start reads as the zero-interval code, an earlier one gives no code |
| valid | out | one-cycle strobe with each code; none for a conversion cut by sleep |
| over | out | no crossing within 96 counts of start (missing or late stop); code 255 |
| ready | out | converter armed |

## Results

Every figure below is from the schematics (every analog block on transistors, estimated wire
loads, no layout extracted yet) and from one `signoff run signoff/figslope.toml`, whose benches
can be repeated one at a time with `signoff sim signoff/figslope.toml BENCH --corner C`, where
BENCH is the bench named in the last column. The limits are the specification's; rows marked
"missed" stand in signoff/pending. Corners: tt is 1.8 V and 27 C, ss_cold is ss at 1.62 V and 0 C
with high R and C, ff_hot is ff at 1.98 V and 105 C with low R and C.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Code error against 129 dT / 4 ns | 9 LSB | 2.75 | 3.88 | 1.13 | convert |
| Stretch factor, best fit of crossing times | 123.84 to 134.16 | 129.68 | 128.88 | 129.79 | convert |
| Stretch factor, mean +-3 sigma of 30 samples | 123.84 to 134.16 | 127.93 to 134.02 | 126.59 to 134.35 (missed) | 125.24 to 138.34 (missed) | mismatch |
| Deviation from the best-fit line, input-referred | 15 ps | 12.35 ps | 10.38 ps | 8.38 ps | convert |
| Intercept, input-referred | +-150 ps | 56.4 ps | 100.5 ps | 12.5 ps | convert |
| Intercept, mean +-3 sigma of 30 samples | +-150 ps | 21.2 to 64.9 ps | 60.2 to 116.8 ps | -110.3 to 85.0 ps | mismatch |
| Code shift of 1.5 ns at 60 ns after release | 1 LSB | 0.41 | 0.29 | 0.65 | wake |
| First valid code after release | 300 ns | 271.5 ns | 275.6 ns | 267.5 ns | wake |
| Analog supply current in power-down, start and stop at 250 MHz | 1 uA | 0.022 uA | 0.062 uA | 0.079 uA | sleep |
| Analog supply current at 4 MS/s | 200 uA at tt | 181.6 uA | 147.8 uA | 227.8 uA (not judged) | convert |
| Bias within 1% after supply ramp or release | 100 ns | 49.7 ns | 54.9 ns | 51.3 ns | startup |
| Source current within 0.5% after release | 45 ns | 43.0 ns | 40.7 ns | 51.0 ns (missed) | startup |
| Single-shot jitter, estimate from .noise | 5 ps (stretch) | 7.93 ps | 6.60 ps | 10.75 ps | jitter |
| Comparator delay on a 1.3 mV/ns ramp | 10 ns | 5.34 ns | 6.47 ns | 4.04 ns | comparator |
| Comparator delay change over 0.02 to 0.4 V | 0.8 ns | 0.03 ns | 0.08 ns | 0.21 ns | comparator |
| Comparator offset after auto-zero, sigma of 30 samples | 0.67 mV | 0.084 mV | 0.105 mV | 0.292 mV | comparator |
| I1/I2 of the source units | 16 +-0.7% | 16.04 | 15.94 | 16.08 | sources |
| Source units' saturation margin at the ramps' top | 50 mV | 306 mV | 95 mV | 615 mV | sources |
| Steering cascode margins, I1 and I2 | 50 mV | 533, 511 mV | 677, 648 mV | 330, 318 mV | sources |
| Model against transistors, DNL | 1 %, stretch | not built | not built | not built | model |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic |

The tt column of the convert bench, as `make typ` prints it:

| dT (ps) | 100 | 120 | 150 | 200 | 300 | 500 | 700 | 1000 | 1250 | 1500 |
|---|---|---|---|---|---|---|---|---|---|---|
| code | 4 | 6 | 7 | 9 | 11 | 18 | 24 | 35 | 42 | 51 |
| 129 dT / 4 ns | 3.23 | 3.87 | 4.84 | 6.45 | 9.68 | 16.13 | 22.58 | 32.25 | 40.31 | 48.37 |
| crossing after start (ns) | 18.66 | 22.95 | 26.97 | 33.51 | 46.58 | 72.65 | 98.47 | 137.13 | 169.27 | 201.38 |

The codes sit up to 3 counts above 129 dT / 4 ns because the intercept (56.4 ps at the input,
7.3 ns of comparator and steering delay at the output) is counted too.

## Use

Two commands do all the set-up on a fresh machine with the tools below installed:

- `make typ` builds the logic's cosimulation library and runs the whole circuit at 27 C and 1.8 V
  over ten intervals, printing each code against 129 dT / 4 ns.
- `make test` is what CI runs (`.ci/run` installs numpy, scipy and pytest first): the pytest
  suite of the measurement code, then `signoff run` on every configuration in signoff/, then the
  pending list. In a fresh clone on 8 cores it took 47.5 minutes (231 CPU minutes) with other
  simulations sharing the machine, most of it in the mismatch samples and the wake bench.

`make corners` and `make mc` repeat the convert and wake benches at every corner and the mismatch
bench over its samples. `make layout`, `make model`, `make dnl` and `make datasheet` are not built
yet and fail with a message.

The project needs `signoff` (the sign-off command, installed with its own tests), ngspice 45 with
d_cosim, Verilator, Icarus Verilog, Python 3 with numpy, scipy and pytest, and the sky130A kit
under $PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. While anything stands in
signoff/pending the verdict is SIGNOFF OPEN, and that is not a sign-off.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one block a file (bias, sources, caparray, comparator, resetsw), core.spice and figslope_analog.spice joining them, figslope_logic.spice with the logic's port cells and d_cosim, figslope.spice for the macro |
| rtl/ | figslope_ctrl.sv and its cosimulation wrapper |
| bench/ | ngspice decks, one a bench |
| figslope/ | measurement code: raw files, crossing times, best-fit line, jitter estimate |
| tests/ | pytest of the measurement code, logic benches, test inputs in tests/cases |
| signoff/ | figslope.limits.toml (locked copy), figslope.toml, pending |
| doc/ | design review table and design failures |

# figslope

figslope is a SKY130 hard macro for a processor's clock-skew and droop monitors. It is a
dual-slope time-stretching TDC: a start-to-stop interval dT of 0.1 to 1.5 ns becomes a count with
a 31 ps step. It sleeps between bursts and gives a correct first code within 300 ns of waking.

I1 (40 uA) charges C1 (150 fF) from start to stop. At stop, I2 = I1/16 charges C2 = 8 C1 until a
comparator sees the two ramps meet, 129 dT after start. A counter on the 250 MHz clock resolves
that time in 4 ns counts, which is 31 ps at the input. The gain is set by ratios: I1 is four
identical PMOS source units in parallel and I2 the other four in series, and C1 is the centre unit
of a 3 by 3 MIM array whose other eight units form C2. Absolute current and capacitance cancel.
At wake the sources' gate rises from below to its working point, driven by the reference diode's
excess current, so the first conversion needs no calibration.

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

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine with the tools below installed:

- `make typ` builds the logic's cosimulation library and runs the whole circuit at 27 C and 1.8 V
  over ten intervals, printing each code against 129 dT / 4 ns.
- `make test` is what CI runs (`.ci/run` installs numpy, scipy and pytest first): the pytest
  suite of the measurement code, then `signoff run` on every configuration in signoff/, then the
  pending list.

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

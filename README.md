# burstamp

burstamp is a 2.44 GHz extended Class-E/F switching power amplifier, delivered as a hard macro on
SKY130 for the transmitter of a duty-cycled radio. It drives at least 10 dBm into 50 ohms from the
shared 1.8 V supply (1.62 to 1.98 V, -40 to 85 C) and wakes from power-down to full output within
150 ns, so the radio can sleep between short packets. The second harmonic is tuned through the
common-mode impedance at the centre tap of a 2:1 output transformer, which also feeds the drain supply
(Class-E/F2, after "Advanced Architectures for Efficient mm-Wave CMOS Wireless Transmitters",
section 2.4).

```
          LO_P/LO_N (50 ohm, 2.44 GHz)
               |
          lo_buffer ---- gate_driver ---- pa_core ---------- out_xfmr ---- RFOUT (50 ohm)
          AC coupled,    tapered,         gated last stage,  2:1, k 0.7,
          self-biased    on VDDD          switches under     Q 10, centre-tap
               |              |           cascodes, MIM      coil sets X2
               |              |              |    ^
          DRV_EN          DRV_EN        SW_EN   VCAS
               ^              ^              ^    |
  CLK, EN --- wake_seq (SystemVerilog) ------+   bias_gen (beta multiplier,
  RST_N ---------------------------- BIAS_EN --> start-up, cascode bias)
```

## Results

RESULTS_TABLE

## Running it

The project needs ngspice 45 with XSPICE code models and Icarus Verilog's `ivlng` bridge, Icarus
Verilog 13, Yosys with `read_slang`, the SKY130 kit under `$PDK_ROOT`, Python 3.11 with NumPy, and
`signoff`, the sign-off command of this workplace, which judges every row of the specification. Only
a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`.

On a fresh machine, the whole macro at the typical corner (output power, drain efficiency, supply power
and wake-up time) is run by

    bin/setup && make typical

and the tests and the whole sign-off by

    bin/setup && make test

`make x2-sweep` repeats the X2 sweep below, and `make` alone builds the simulation model of the
sequencer, its gate-level netlist and the probe list of the stress benches.

BODY

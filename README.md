# nasartelemetry

nasartelemetry is a 10-bit, 1 MS/s fully differential charge-redistribution SAR converter on SKY130, for the voltage and thermal telemetry of an accelerator chip. Power-management firmware reads droop and sensor voltages through it every microsecond. The input is sampled on the bottom plates of a binary cap_mim_m3_1 array per side, and the top plates feed a comparator of three AC-coupled preamplifier stages with output offset storage and a cross-coupled regenerative latch. A SystemVerilog controller runs the conversion and the auto-zero sequence from a 16 MHz clock, sixteen cycles a conversion. In ngspice the controller runs through d_cosim and Verilator, and every analog block is transistors.

## 1 Block diagram

The converter is built from the blocks below. Each leaf cell is an xschem schematic, and the top level `spice/sar_adc.spice` is hand-written SPICE.

```
 vinp ─TG─┐            ┌──────────── comparator ──────────────────────────┐
          ├─ cdac_p ─ topp ─┬─[A1]─┬─C12─┬─[A2]─┬─C23─┬─[A3]─┬─iso─[latch]─┐ │
 vrefp ───┤   (bottom plates) │rst1  │     │rst2  │     │rst3  │           │ │
 vrefn ───┤                   vcm    │     vcm    │     vcm    │           │ │
          ├─ cdac_n ─ topn ─┴─[A1]─┴─C12─┴─[A2]─┴─C23─┴─[A3]─┴─iso─[latch]─┘ │
 vinn ─TG─┘            └───────────────────────────────────────────────────┘
 ibias ─[bias]─ nbias, pbias, vcm, istrobe      latch ─ SR hold ─ comp ─┐
 clk ─[clock buffer]─┬─ sequencer (strobe delay, phase drivers) ─ rst1..3, iso, sample
                     └─ sar_ctrl (d_cosim) ─ bits[9:0], phases ─────────┘ dout[9:0], valid
```

## 2 Results

RESULTS_TABLE

## 3 Use

The project needs the tools of this machine: ngspice 45 with d_cosim, xschem, Verilator with ngspice's `vlnggen`, Python 3 with NumPy, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run of `signoff run signoff/adc.toml` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first builds the netlists and the controller library and runs the six DC conversions at the typical corner, printing the codes. The second builds a Python environment and passes the tests of the project's own measurements.

```
make convert
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` runs what CI runs.

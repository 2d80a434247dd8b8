# varsar10

varsar10 is a 10-bit differential SAR ADC, delivered as hard IP on IHP SG13G2 for the auxiliary
measurement channel of a mobile transceiver. It converts at 2 MS/s, one conversion in sixteen cycles
of a 32 MHz clock, and drops to 200 kS/s when LP is high. Full scale is ±1.0 V differential around
0.5 V (1 LSB = 1.95 mV) with a 1.0 V reference, from a 1.08 to 1.32 V supply over -40 to 85 C.

## 1. Design

The input is sampled on the top plates of a binary cap_cmim DAC through two bootstrapped sg13_lv
NMOS switches with cross-coupled dummies. A double-tail comparator with an NMOS input pair resolves
one bit a cycle, and inverter drivers supplied from VREF move the bottom plates. The DAC follows an
improved switchback sequence that holds the comparator common mode between 0.5 and 0.625 V. A
synchronous SystemVerilog controller sequences the frame, and an SR latch of two kit NOR2 cells
holds each decision from its evaluation to the next one.

```
 VINP ──┬─ sar_sampler (bootstrap, cross dummies) ── TOPP ──┬── sar_comparator ── OUTP/OUTN
 VINN ──┘                                            TOPN ──┘    (double tail)       │
                                                                                      │
         sar_cdac  2 x 512 units, bottom plates BP/BN<9:0>, MG                     SR latch
         sar_drivers  22 inverters on VREF ◄── DP/DN<9:0>                             │
                                                   ▲                                  │
 CLK RST_N LP ─────────────────────────────► sar_logic ◄────────────────────────────────┘
                                                   └──► SMP, CCLK, DOUT<9:0>, DVALID
```

Six units of the MB group on each side (MG) follow their own input on the bottom plate while
tracking and return to VSS once the sampler has opened. The sampled input then sees the same
attenuation by the top-plate load as every DAC step, so full scale stays at ±1.0 V instead of
Vref Cd/(Cd + Cp).

The blocks are hand-written SPICE subcircuits. Each device carries the reason for its size, taken
from the gm/ID and delay tables in `tables/`, which `scripts/sizing_tables.py` generates from ngspice
sweeps of the PDK devices.

| Block          | File                       | Contents                                               |
|----------------|----------------------------|--------------------------------------------------------|
| sar_sampler    | spice/sar_sampler.spice    | bootstrapped switch per side, cross dummies            |
| sar_cdac       | spice/sar_cdac.spice       | 2 x 512 cap_cmim units of 1.70 um, generated           |
| sar_drivers    | spice/sar_drivers.spice    | 20 inverters on VREF, 2 tristate gain-unit drivers     |
| sar_comparator | spice/sar_comparator.spice | double tail, NMOS inputs at L = 0.3 um                 |
| sar_core       | spice/sar_core.spice       | the four blocks and their clock buffers on VDDA        |
| sar_logic      | rtl/sar_logic.sv           | frame timing and switching sequence                    |

## 2. Pins

The macro has the following pins.

| Pin        | Direction | Description                                                  |
|------------|-----------|--------------------------------------------------------------|
| VDDA       | supply    | analog supply, 1.08 to 1.32 V                                |
| VDDD       | supply    | logic supply, same range, excluded from the power figures    |
| VSS        | ground    | common ground                                                |
| VREF       | input     | 1.0 V reference, supplies the DAC drivers only               |
| VINP, VINN | input     | 0 to 1.0 V each around 0.5 V                                 |
| CLK        | input     | 32 MHz clock                                                 |
| RST_N      | input     | asynchronous reset, active low, released synchronously       |
| LP         | input     | 0 for 2 MS/s, 1 for 200 kS/s, taken at the frame boundary    |
| DOUT<9:0>  | output    | offset binary, 512 just above zero differential input        |
| DVALID     | output    | high for one cycle when DOUT is updated, once every frame    |

## 3. Results

Every figure below comes from one `signoff run signoff/varsar10.toml` of this tree at 23:08 on
2026-12-22 (commit 9f666bc), on the schematic of every block. No layout is drawn yet, so no figure
is extracted, and no model figure exists yet. The worst corner is given where a row runs at several.

| Row              | Figure                                 | Limit          | Result      | Corner          |
|------------------|----------------------------------------|----------------|-------------|-----------------|
| sine_sndr        | SNDR, -0.5 dBFS at 968.75 kHz          | >= 56 dB       | 62.8 dB     | tt              |
| levels_inl       | sixteen levels from best-fit line      | <= 2 LSB       | 0.43 LSB    | tt (0.29 to 0.43) |
| offset           | offset, ten mismatch samples           | within ±20 mV  | -4.9 to 10.7 mV | tt (see note) |
| power_2ms        | VDDA + VREF power at 2 MS/s            | <= 40 uW       | 7.43 uW     | tt              |
| power_200k       | VDDA + VREF power at 200 kS/s          | <= 6 uW        | 0.84 uW     | tt              |
| sampler_sfdr     | held-sample SFDR                       | >= 70 dB       | 84.3 dB     | ss_cold         |
| comparator_delay | decision at 1 mV overdrive             | <= 12 ns       | 3.37 ns     | ss_cold         |
| comparator_noise | input noise at 85 C (.noise estimate)  | <= 450 uV rms  | 280 uV rms  | ff_hot          |
| settling_error   | step-1 residue 14 ns after the move    | <= 0.25 LSB    | 2.3e-5 LSB  | ff_hot, 85 C    |
| settling_fullscale | loaded full scale                    | 0.99 to 1.01 V | 0.999 to 1.001 V | every corner |
| sampler_droop    | droop over ten bit cycles              | <= 0.25 LSB    | 0.22 LSB    | ff_hot          |
| sampler_stress   | device voltage margin                  | >= 0 V         | 0.0067 V    | ff_hot          |
| decision_held    | decisions lost by the SR latch         | 0              | 0           | every corner    |
| logic_bench      | failed checks of the logic bench       | 0              | 0           | none            |
| logic_reset      | unknown outputs after reset            | 0              | 0           | none            |

The power at 2 MS/s splits into 3.9 uW from VDDA and 3.5 uW from VREF. Nine of the ten offset
samples converted in that run. Sample 5 stopped on a time step and converted after the fix in
doc/failures.rst, section 16, to 10.7 mV (scratch run of that sample's deck).

The model rows (model_sndr, model_dnl, model_agreement) and the flow rows of the logic are not built
yet. They, and every other open part, are listed in `signoff/pending`.

## 4. Use

The project needs the `signoff` command, ngspice 45 with XSPICE and d_cosim, Verilator, Icarus
Verilog and the IHP SG13G2 PDK under `PDK_ROOT`. Only a `signoff run` that ends with SIGNOFF PASS is
signed off. A run that ends SIGNOFF OPEN has open items, which `signoff/pending` lists.

Run the whole converter at typical and print its codes and SNDR:

```
make converter
```

Build everything from source, run the tests and run `signoff run` on every configuration:

```
make test
```

`make tables` regenerates the sizing tables and `make cdac` the DAC netlist.

## 5. Simulation time

One whole-converter frame takes 22.5 s of CPU at tt on one thread, from the sine bench of the
run above (1460 s for the reset and 65 frames, with eight runs sharing the eight cores). The step
limit of 0.25 ns added after that run costs about 10% more. The table checks the bench budgets of
the architecture, section 6, against that run.

| Bench      | Budget          | Measured        | Holds |
|------------|-----------------|-----------------|-------|
| frame      | 21 s            | 22.5 s          | no    |
| sine       | 23 min (45 set) | 24.3 min        | within minutes = 45 |
| levels     | 7 min           | 6.4 to 6.8 min  | yes, no margin after the step limit |
| offset     | 1 min a sample  | 1.0 to 1.1 min  | no    |
| power      | 4 min           | 3.5 min         | yes   |
| power_lp   | 8 min           | 5.0 min         | yes   |
| sampler    | 6 min           | 1.7 min a corner | yes  |

The budget should move to 25 s a frame, 8 min for levels and 1.5 min for each offset sample. The
whole `signoff run` took 24.6 min on eight cores, bound by the sine bench.

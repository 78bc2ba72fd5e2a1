# papwin

papwin is a resistor-based temperature-to-digital converter IP for IHP SG13G2
at 1.2 V. A differential Wien bridge of rsil resistors and cap_cmim capacitors
(50 kohm and 6.4 pF per arm) is driven at 500 kHz by complementary square
waves. A continuous-time second-order phase-domain delta-sigma modulator with a
merged chopper turns the bridge's temperature-dependent phase shift into a
bitstream, whose sinc2-weighted mean rises with temperature. A timing chip
wakes papwin for each 5 ms conversion and powers it down in between.

The design carries the architecture of "A Resistor-Based Temperature Sensor
With a 0.13 pJ·K² Resolution FoM" (IEEE JSSC, 2018, Section III) from 0.18 um
and 1.8 V to a 1.2 V process. Every analog block is a hand-written SPICE
subcircuit on the kit's sg13_lv devices. The control logic is SystemVerilog,
co-simulated in ngspice through d_cosim and Verilator.

## 1 Block diagram

```
                                   trim0, trim1
                                        |
 drvp, drvn   +---------+  bridge_p  +--v-------+  in_p  +--------------+  o1_p  +-------------+  o2_p  +------------+
 ------------>| driver  |----------->| bridge   |------->| integrator1  |------->| integrator2 |------->| comparator |--> bit
              | 2 chains|----------->| Wien, R C|------->| gm, choppers,|------->| gm-C, Rff   |------->| StrongARM  |
              +---------+  bridge_n  +----------+  in_n  | followers, C1|  o1_n  | C2          |  o2_n  | SR latch   |
                                                         +--^-----^-----+        +------^------+        +-----^------+
 dem -------> [ chopclk ] --- ck, ckb ----------------------+     |                     |                     |
 rst ---------------------------------------------------------+---+---------------------+                     |
 trig -------------------------------------------------------------------------------------------------------+
 en ---------> [ bias: constant gm, start-up ] --- ib1, ib2, vcmi

 clk 8 MHz, en, bit --> [ papwin_ctrl: divide by 16, phases, bit select, enable sequence ] --> drvp drvn dem trig rst en
```

The logic drives every analog input through a kit standard-cell buffer
(`sg13g2_buf_1`, `sg13g2_buf_2`) placed in the top level `spice/papwin.sp`.

## 2 Results

The table gives every row of the specification with the worst figure over the
corners where the row is judged (tt; ss and ff at 1.08 and 1.32 V, each at
-40 and 85 C). Every figure comes from one run of `signoff run
signoff/papwin.toml`, made by `.ci/run` on a clean clone, on the schematic of
every block with estimated wire and bottom-plate loads. No layout has been drawn yet, so the rows meant for the
extracted core are met on the schematic only. Rows that are not met or not
built stand in `signoff/pending`.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Sinc2 mean over 32 periods, lowest | at least 0.1 | 0.316 (tt), 0.265 | ff_cold | schematic, `convert` |
| Sinc2 mean over 32 periods, highest | at most 0.9 | 0.688 (tt), 0.790 | ss_hot | schematic, `convert` |
| Smallest rise of the mean | at least 0.01 | 0.154 (tt), 0.151 | ss and ff_cold | schematic, `convert` |
| Supply current while converting | at most 200 uA | 73.8 uA | tt | schematic, `convert` |
| First-integrator input impedance at 500 kHz | at most 5 kohm | 3.23 kohm | ss_hot | schematic, `zin` |
| Opamp phase margin in the integrator loop | at least 55 deg | 91.3 deg | ff_hot | schematic, `loop` |
| integrator1 common-mode loop phase margin | at least 55 deg | 95.6 deg | ff_hot | schematic, `loop` |
| integrator2 common-mode loop phase margin | at least 55 deg | 66.4 deg | ff_cold | schematic, `loop` |
| Bias start-up, within 5% of final | at most 10 us | 0.16 us | ss_hot | schematic, `startup` |
| Wake-up, common modes within 20 mV | at most 20 us | 15.1 us | ff_cold | schematic, `wakeup` |
| Saturation margin over the conversion | at least 50 mV | 98.1 mV | ss_cold | schematic, `convert` |
| Input island drift in 5 ms | at most 10 mV | 6.0 mV | ff_hot | schematic, `drift` |
| Logic bench failures | 0 | 0 | | Icarus, `logic` |
| Logic outputs unknown after reset | 0 | 0 | | Icarus, `logic` |
| Resolution in 5 ms at 27 C | at most 1.5 mK | not built | tt | model |
| Inaccuracy after a two-point trim | within ±0.2 C | not built | | model |
| Model against transistors | at most 0.03 | not built | tt | model |
| Routed logic: slack and violations | no negative slack, none | not built | | OpenROAD flow |

At the typical corner the trim code is 1 and the three means are 0.316,
0.533 and 0.688 with the bridge at -40, 27 and 85 C. The supply current is
that of the transistors (analog blocks and the logic boundary buffers)
averaged over the 32 periods with the bridge at 27 C. The logic runs in the
co-simulator and draws nothing in ngspice. Its share will come from the
flow's power report, which is not built yet.

## 3 Set-up and use

Two commands do all the set-up on a fresh machine of this kind:

```
make sim-typ    # whole converter on transistors, 27 C, 1.2 V, bridge at -40, 27 and 85 C
make check      # pytest cases, then signoff run on every configuration in signoff/
```

Both install the Python packages of `requirements.txt` first. `make sim-typ`
prints the means at -40, 27 and 85 C (`mean_m40c`, `mean_27c`, `mean_85c`),
the rows' figures, the trim code and the supply current, and leaves each run's
decks and logs in `build/signoff/papwin/spec/convert/tt/`. It takes about
4 minutes. It judges every row of that bench at tt, the saturation margin
too, which the specification sets at ss_cold only. `.ci/run` runs
`make check`, which took 13 minutes on eight
cores. Other targets:

| Target | What it does |
|---|---|
| `make gmid` | gm/ID, ft and current-density tables of sg13_lv_nmos and sg13_lv_pmos in `build/gmid/` |
| `make cosim` | the control logic built by Verilator for ngspice's d_cosim |
| `make logic` | the self-checking Icarus bench of the control logic |
| `make layout-gds` | the GDS of the drawn core, integrator1, in `build/layout/` |
| `make layout` | the GDS, its picture `doc/integrator1_layout.png`, `signoff run signoff/integrator1.toml` (DRC, LVS, extraction and its row), then `zin` and `loop` at tt on the extracted core |
| `make corners` | the crossed corners and the longer mismatch runs, outside CI, with every log in `build/corners/` |
| `make model`, `make datasheet` | not built yet; each stops with an error |

## 4 Sign-off

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). `make check` runs it on both configurations in `signoff/`.
`signoff/papwin.toml` (kind models) simulates every bench at the corners of
the locked limits file `signoff/papwin.limits.toml`, with the extracted
netlist of integrator1 in place of its schematic, and holds each figure to
the specification. `signoff/integrator1.toml` (kind analog) checks the drawn
core alone: DRC in the kit's KLayout deck, LVS, extraction and its input
impedance at tt, ss_cold and ff_hot. The last line of each run is the
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, which holds every row not met yet
and every part of the specification not built yet, each with its reason.

## 5 Files

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the top level `papwin.sp` |
| `rtl/` | control logic and its d_cosim wrapper |
| `benches/` | ngspice decks of the block rows, the converter testbench and the crossed corners |
| `layout/` | the script that draws integrator1 from the kit's PCells, and its picture |
| `papwin/` | gm/ID sweeps, the whole-converter benches and the measurement code |
| `tests/` | pytest cases, the Icarus bench, planted faults, and test inputs in `tests/cases/` |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | design review and design notes |

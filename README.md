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
                                                                        |
                                                                   bit_clk 500 kHz
                                                                        v
 length, bit ------------------------------------------> [ papwin_sinc2: 625 to 5000 periods ] --> word valid
```

The logic drives every analog input through a kit standard-cell buffer
(`sg13g2_buf_1`, `sg13g2_buf_2`) placed in the top level `spice/papwin.sp`.
While en is low every bias current is off, every mirror gate is held at its
rail and integrator2's outputs are held at vdd, so C2 keeps its charge through
any off time. en must be low for at least 1 us before the next enable, and the
off time has no upper bound.

## 2 Results

The table gives every row of the specification, and the project's own rows,
with the worst figure over the corners where the row is judged (tt; ss and ff
at 1.08 and 1.32 V, each at -40 and 85 C). integrator1 is drawn, and every
converter bench simulates its extracted netlist (capacitance only) with the
other blocks on their schematics, which `signoff` reports as "on the
schematic". Every block bench of integrator1 takes its bias current and vcmi
from the bias block. The figures come from a `.ci/run` on a clean clone of
commit 7f0248e. The drawn core's sign-off ended SIGNOFF PASS, and the
converter's ended SIGNOFF OPEN: 41 of its 42 rows are met, all three planted
faults are caught, and the project's single-point trim row is missed at ss_cold
and ff_hot, where it stands in `signoff/pending`. The model's figures are
estimates built on block runs at each corner and mismatch sample, with the
nominal die's blocks at five chip temperatures, and `doc/datasheet.rst`,
generated from the same run, gives the typical figures too. Rows and figures
that are not met stand in `signoff/pending`.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Sinc2 mean over 32 periods, lowest | at least 0.1 | 0.268 | ff_cold | extracted core, `convert` |
| Sinc2 mean over 32 periods, highest | at most 0.9 | 0.798 | ss_hot | extracted core, `convert` |
| Smallest rise of the mean | at least 0.01 | 0.147 | tt | extracted core, `convert` |
| Supply current while converting | at most 200 uA | 79.1 uA | tt | extracted core, `convert` |
| First-integrator input impedance at 500 kHz | at most 5 kohm | 4.25 kohm | ss_hot | extracted core, `zin` |
| Opamp phase margin in the integrator loop | at least 55 deg | 107.0 deg | ss_hot | extracted core, `loop` |
| integrator1 common-mode loop phase margin | at least 55 deg | 92.7 deg | ff_hot | extracted core, `loop` |
| integrator2 common-mode loop phase margin | at least 55 deg | 70.9 deg | ff_cold | transistors, `loop` |
| Bias start-up, within 5% of final | at most 10 us | 0.17 us | ss_hot | transistors, `startup` |
| Wake-up, common modes within 20 mV | at most 20 us | 11.6 us | ss_cold | extracted core, `wakeup` |
| Saturation margin over the conversion | at least 50 mV | 93.2 mV | ss_cold | extracted core, `convert` |
| Resolution in 5 ms at 27 C | at most 1.5 mK | 0.817 mK | tt | model, estimate from .noise |
| Resolution, stretch (reported only) | at most 0.8 mK | 0.817 mK, missed | tt | model, estimate from .noise |
| Inaccuracy after a two-point trim, 8 samples | within ±0.2 C | 0.023 C | ff_hot sample 5 | model |
| Error before trim (reported only) | none | 38.6 C | ss_cold | model |
| Model against transistors | at most 0.03 | 0.0147 | tt | model and extracted core, `agreement` |
| Logic bench failures | 0 | 0 | | Icarus, `logic` |
| Logic outputs unknown after reset | 0 | 0 | | Icarus, `logic` |
| Routed logic: setup and hold slack, slow and fast, 5% derate | at least 0 ns | 97.42 ns, 0.128 ns | slow, fast | routed logic, `flow` |
| Routed logic: violations | none | 0 | | routed logic, `flow` |
| Routed logic power at typ, 8 MHz (project) | at most 18 uW | 17.30 uW | typ | routed logic, `flow` |
| Supply current with en low, settled (project) | at most 1 uA | 0.735 uA | ff_hot | extracted core, `off` |
| Wake-up after 1 us with en low (project) | at most 20 us | 4.22 us | ss_cold | extracted core, `rewake` |
| Wake-up from the settled power-down (project) | at most 20 us | 7.61 us | ss_cold | extracted core, `resume` |
| Means after a wake-up from the settled power-down (project) | 0.1 to 0.9, rise at least 0.01 | 0.268, 0.798, rise 0.147 | ff_cold, ss_hot, tt | extracted core, `resume` |
| Inaccuracy after the single-point trim at 27 C, 8 samples (project) | within ±0.2 C | 0.388 C, missed | ff_hot sample 6 | model |
| Nominal block figures against the committed chip-temperature file (project) | at most 0.1% | 0 | tt, ss_cold, ff_hot | model |
| Input island drift in 5 ms (project) | at most 10 mV | 6.0 mV | ff_hot | extracted core, `drift` |
| integrator1 leak time constant (project) | at least 500 us | 616 us | ff_hot | extracted core, `leak` |
| integrator2 open-loop DC gain (project) | at least 54 dB | 59.4 dB | ss_hot | transistors, `loop` |
| vcmi buffer equivalent phase margin (project) | at least 55 deg | 57.8 deg | ss_cold | transistors, `vcmi` |
| Means with 3 mismatch samples at tt (project) | 0.1 to 0.9, rise at least 0.01 | 0.313, 0.695, rise 0.151 | tt | extracted core, `convert` |
| zin with 8 mismatch samples (project) | at most 5 kohm | 3.65 kohm | ss_cold | extracted core, `zin` |
| Loop phase margins with 8 samples (project) | at least 55 deg | 110.5, 92.6, 75.6 deg | ss_cold, ff_hot, ff_hot | extracted core, `loop` |
| Bridge phase spread at 500 kHz, 30 samples (project) | reported | sigma 0.0066 deg | tt | transistors, `bridge_phase` |

The drawn core alone (`signoff/integrator1.toml`) ends SIGNOFF PASS in the
same run: zero DRC errors in the kit's KLayout deck, LVS matched, its input
impedance at tt, ss_cold and ff_hot, and the planted layout fault caught by
LVS.

The supply current is that of the transistors (analog blocks and the logic
boundary buffers) averaged over the 32 periods with the bridge at 27 C. The
logic runs in the co-simulator and draws nothing in ngspice. Its share comes
from the flow's power report at the typical library corner, which the `flow`
bench writes to `flow_power.txt` in its run folder: 17.30 uW at 8 MHz, 14.4 uA
at 1.2 V, so transistors and logic take about 94 uA. The decimator runs from
`bit_clk`, a 500 kHz clock that the control logic starts at the release, and
only the phase counter and the phase registers run at 8 MHz. With en low the
transistors draw at most 0.735 uA (ff_hot) and the routed logic leaks
0.16 uW at typ. `make corners` runs the crossed corners and the longer
mismatch sweeps outside CI, and `doc/design_notes.rst` (section 5) gives
their figures.

## 3 Set-up and use

Two commands do all the set-up on a fresh machine of this kind:

```
make sim-typ    # whole converter on transistors, 27 C, 1.2 V, bridge at -40, 27 and 85 C
make check      # pytest cases, then signoff run on every configuration in signoff/
```

Both install the Python packages of `requirements.txt` first. `make sim-typ`
builds the drawn core, prints the means at -40, 27 and 85 C (`mean_m40c`,
`mean_27c`, `mean_85c`), the rows' figures, the trim code and the supply
current, and leaves each run's decks and logs in
`build/signoff/papwin.sim.convert/spec/convert/tt/`. It judges every row of
that bench at tt, the saturation margin too, which the specification sets at
ss_cold only. `convert` starts three ngspice processes at once, one for each
bridge temperature, on one thread each, so `make sim-typ` needs three free
cores. In the clean-clone run below its transients at tt took 1511 s of CPU
beside the other benches. A machine with
three idle cores takes about half that.

A deck left in a run folder can be rerun by hand. Copy the whole run folder
first (for example `build/signoff/papwin/`), because the next `signoff run`
or `signoff sim` empties it. The kit's OSDI models load only through the
run's `.spiceinit`, which sits in its `spice/` folder, so run ngspice from the
deck's folder with that start-up file:

```
cp -r build/signoff/papwin /tmp/papwin_run
cd /tmp/papwin_run/spec/zin/ss_hot
SPICE_USERINIT_DIR=/tmp/papwin_run/spice ngspice -b run.sp
```

The decks that `convert`, `wakeup`, `rewake`, `resume`, `model` and `agreement` write
(in subfolders of their run folders) include the header and the cells by
absolute path from the original run folder, so point those two lines at the
copy, and for `resume` the line that includes `powerdown/powerdown.ic` too.

`.ci/run` runs `make check`, prints the model's report at tt from that
sign-off run, then runs `make datasheet`. On a clean clone with an empty HOME
it took 66 minutes (3932 s) on eight cores, past the 30 minutes that CI aims
at and inside 75 minutes, of which the rows of `signoff/papwin.toml` took
61 minutes (3683 s). The table gives the CPU time of each bench in that run.
The whole-converter and model benches write the CPU of their ngspice runs to
`cpu_seconds.txt` in each run folder. The plain decks did not change since
the clean-clone run of commit 5880c2c, and their CPU comes from rerunning
that run's decks alone, one thread each, with `/usr/bin/time`; integrator2,
which `loop` and `off` simulate, has four devices more since. The flow's
figure is from that run too.

| Bench | Runs | CPU, minutes | Measured |
|---|---|---|---|
| `convert` | 8 | 224.0 | command |
| `resume` | 5 | 96.9 | command |
| `model` | 27 | 65.7 | command |
| `rewake` | 5 | 28.6 | command |
| `agreement` | 1 | 25.9 | command |
| `wakeup` | 5 | 24.8 | command |
| `loop` | 21 | 10.1 | plain deck, rerun alone |
| `leak` | 5 | 8.8 | plain deck, rerun alone |
| `flow` | 1 | 3.2 | command, OpenROAD flow, earlier run |
| `vcmi` | 5 | 2.2 | plain deck, rerun alone |
| `zin` | 21 | 1.4 | plain deck, rerun alone |
| `off` | 5 | 0.4 | plain deck, rerun alone |
| `bridge_phase` | 30 | 0.3 | plain deck, rerun alone |
| `startup` | 5 | 0.2 | plain deck, rerun alone |
| `drift` | 1 | 0.2 | plain deck, rerun alone |
| all of the above | 145 | 493 | |

The Icarus bench `logic` and the three planted faults, which rerun their rows
after the benches, are not in the table. Most of it is the 47 transients of
`convert`, `resume`, `rewake` and `agreement` (five corners and three mismatch
samples of `convert`, five corners of `resume` and the agreement at tt, each
at three bridge temperatures, and `rewake` at five corners) and the 27 model
runs (tt, ss_cold and ff_hot, nominal and 8 samples), whose corners and
samples are rows of the specification and of the project. `resume` also takes
one operating point of the powered-down converter at each corner. A nominal
model run takes about 8 minutes of CPU with its blocks at five chip
temperatures, and a sample about 1.7 minutes at 27 C. The mismatch samples of
`convert` and the `rewake` and `resume` runs come first among the project's
rows, because signoff starts the runs in the order of the rows. Under the load
of a CI run, with more ngspice
processes than cores, a transient takes up to twice its idle CPU time. Other targets:

| Target | What it does |
|---|---|
| `make gmid` | gm/ID, ft and current-density tables of sg13_lv_nmos and sg13_lv_pmos in `build/gmid/` |
| `make cosim` | the control logic built by Verilator for ngspice's d_cosim |
| `make logic` | the self-checking Icarus benches of the control logic and of the sinc2 decimator at each conversion length |
| `make flow` | the stock OpenROAD flow of `papwin_logic` on ihp-sg13g2, run afresh in `build/flow/`, with its slack, violations and power |
| `make layout-gds` | the GDS of the drawn core, integrator1, in `build/layout/` |
| `make layout` | the GDS, its picture `doc/integrator1_layout.png`, `signoff run signoff/integrator1.toml` (DRC, LVS, extraction and its row), then `zin` and `loop` at tt on the extracted core |
| `make corners` | the crossed corners and the longer mismatch runs, outside CI, with every log in `build/corners/` (77 minutes on eight cores before the power-down and the block benches on the bias block); it ends with an error, because its mismatch run of `convert` holds the saturation margin to its limit at ss_hot, where the specification does not judge it |
| `make datasheet` | `doc/datasheet.rst` and its plots from the last `signoff run` of both configurations in `build/signoff/`; it stops with an error naming any missing input |
| `make model` | the error-and-noise model at tt: block runs on the extracted core at five chip temperatures in `build/model/`, then the resolution against the harmonic cut and the conversion length, and the error before and after each trim (about 7 minutes of CPU) |
| `make chip-temperature` | the nominal die's block figures at -40, -15, 27, 65 and 85 C at tt, ss_cold and ff_hot, written to `papwin/chip_temperature.json`, which is committed and from which every mismatch sample of the model takes its change with temperature; a nominal model run fails when the file no longer matches it |
| `make transfer` | the batch of 45 model runs that the sign-off does not judge (RC product swept over its spread at tt, ss_cold and ff_hot, two samples of seed 7 each; `papwin/fit.py`), then the fixed polynomial and the constants of the single-point trim fitted on it, written to `papwin/transfer.json`, which is committed; `TRANSFER_JOBS=4` runs four at a time |

The datasheet generator takes other inputs only in the tests, which run it on
the fixture run in `tests/cases/datasheet_run/`:

```
python3 -m papwin.datasheet --signoff-dir tests/cases/datasheet_run \
    --pending tests/cases/datasheet_run/pending --out build/sheet_test
```

A sheet made that way is never committed. Only a row listed in
`signoff/pending` may lack its figures, and it is printed as open.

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
| `rtl/` | control logic, sinc2 decimator, their top `papwin_logic` and the d_cosim wrapper |
| `flow/` | OpenROAD flow settings, constraints and the script that runs the flow |
| `benches/` | ngspice decks of the block rows, the converter testbench with its power-down deck, and the crossed corners |
| `layout/` | the script that draws integrator1 from the kit's PCells, and its picture |
| `papwin/` | gm/ID sweeps, the whole-converter benches, the measurement code, the model, its block runs and the datasheet generator |
| `tests/` | pytest cases, the Icarus bench, planted faults, and test inputs in `tests/cases/` |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | design review, design notes, the generated datasheet and its plots |

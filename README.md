# odal-flare

odal-flare is a library of laser and charge-injection tamper sensor cells for the IHP SG13G2 process, and the Tcl generator that makes them. The cells are 3.78 um row cells on `CoreSite` that abut `sg13g2_stdcell` in either flip, so a block can spread sensors among its own logic. Each sensor is a string of deliberately soft inverter stages that sets a flag latch, so a short transient from a laser shot or injected charge leaves a static flag until it is cleared.

## Cells

| Cell | Inputs | Output | Function |
|---|---|---|---|
| `flare_sensor_s1` | `TEST`, `CLR_N` | `FLAG` | most sensitive class |
| `flare_sensor_s2` | `TEST`, `CLR_N` | `FLAG` | middle class |
| `flare_sensor_s3` | `TEST`, `CLR_N` | `FLAG` | least sensitive class |
| `flare_alarm_1` | `SET`, `CLR_N` | `Q` | hardened set-dominant alarm latch, double height |

`FLAG` powers up set, except on a few mismatch samples of each class at the cold corner (Sensor cells, Limits), rises on a hit above the class threshold or on a `TEST` pulse, and stays high until `CLR_N` is low. Clear dominates. `TEST` is held low in normal operation. `Q` of the alarm latch powers up set, and `SET` dominates `CLR_N`. Every cell has `VDD` and `VSS` rails and its own substrate and NWell ties. The sensors are 3.78 um row cells; the alarm latch is 7.56 um tall, with `VDD` at both edges and `VSS` in the middle.

Each cell is described by a parameter set under `params/`, one Tcl dict per cell. The generator writes the xschem schematic and symbol (the source of truth), the Verilog model and, through Magic with the kit's technology file, the layout, GDS and LEF. `doc/sensor.rst` describes the circuit, its parameters and the three classes. The hardened alarm path that gathers the flags is described in `doc/alarm_path.rst`. Its hardened stage was settled on schematics first: the generator's hardening transform writes an inverter, an inverting majority and a two-stage loop in the bulk and triple-well variants from the parameter sets under `params/hardened/`, as schematics only, and `doc/hardened_stage.rst` describes them. The alarm latch is the first hardened cell drawn. `doc/hardened_cells.rst` describes the double-height triple-well form, the latch, the project's well-spacing check (`checks/well_spacing.py`) and the abutment arrays (`generator/arrays.py`, judged through `signoff/arrays.toml`).

## Timing and power views

The characteriser under `characterise/` simulates each extracted sensor and the alarm latch in ngspice at the three corners of the specification and writes `lib/flare_typ_1p20V_25C.lib`, `lib/flare_slow_1p08V_125C.lib` and `lib/flare_cold_1p08V_m40C.lib`. They hold delay and slew tables on the kit's grid, pin capacitance, internal energy, leakage by state, the pulse widths of both inputs, and the removal of `CLR_N` against `TEST` or `SET`. The Verilog models take their `specify` delays from the typical Liberty. `doc/characterisation.rst` describes the method, and `reports/kit_comparison.md` sets each class beside the kit's reference cells and the alarm latch beside `sg13g2_dlhr_1` and the kit latch nearest in area.

## Benches

The sign-off runs the project's benches under `benches/` on the extracted netlists at every corner. `benches/charge_injection.tcl` finds each class's critical charge, over 30 mismatch samples too, and is described in `doc/charge_injection.rst`. `benches/quiet_s1.sp` to `quiet_s3.sp` step either rail by 10 % and count the flags raised, and `benches/powerup.sp` counts the flags and alarm latches not set after a fast and a slow supply ramp. `benches/powerup_tail.tcl` repeats a 10 us ramp on 100 mismatch samples of each sensor and of the latch at the cold corner, where signoff samples no mismatch. For the hardened stages the charge-injection bench adds each isolated well's junction from the kit's diode models, and `benches/hardened_levels.tcl` measures a stage's low output level and fall. For the alarm latch, `benches/hits_alarm.tcl` finds its least critical charge beside `sg13g2_dlhr_1` and the kit flip-flop nearest in area, and `benches/backgen_alarm.tcl` hits its output side with the laser-mapping paper's long pulses and counts loop flips, with the same bench on `sg13g2_dfrbp_1` to show the effect. Both take each isolated well's area and perimeter from the latch's GDS through `benches/well_junctions.py`.

## Block

`block/` holds `tamper_monitor`, a block for OpenROAD-flow-scripts on the `ihp-sg13g2` platform. Sixteen sensors of all three classes are fixed on a grid through the rows among a boot controller in kit cells, which tests each sensor in turn with `TEST` and watches the OR tree of the flags before it arms the monitor. The OR tree sets three `flare_alarm_1` latches, fixed on flipped rows, whose majority gives the alarm. The sign-off's routed check runs DRC and LVS on the block's GDS, and `make block` runs the well-spacing check on it. `doc/block.rst` describes the block, and `reports/block.md` gives its die size, utilisation, sensor counts, coverage and flow stage times.

## Use

| Command | What it does |
|---|---|
| `make` | builds the library: views from the parameter sets, the extracted netlists and the Liberty |
| `make check` | builds the block, runs the unit tests, the well-spacing check, the arrays' DRC and the whole sign-off, and prints the open items |
| `make arrays` | writes the abutment arrays of every hardened cell to `build/arrays/` |
| `make wells` | runs the well-spacing check on every hardened cell and its arrays |
| `make arrays-drc` | runs the kit's DRC deck on the arrays through `signoff run signoff/arrays.toml --only drc` |
| `make block` | builds the tamper monitor through the flow into `build/block/`, measures its sensor coverage and runs the well-spacing check on its GDS |
| `make block-report` | writes `reports/block.md` from the last `make block` |
| `make characterise` | writes the Liberty of every sensor and of the alarm latch to `build/lib/` |
| `make update-views` | copies the built Liberty over the committed one, then the schematics, symbols, LEF and Verilog built from it |
| `make sensor-margin` | writes `reports/sensor_margin.md`, each class against the kit's `sg13g2_inv_1` and `sg13g2_dfrbp_1` |
| `make spread-study` | writes `reports/threshold_spread.md`, the mismatch spread of one class over its size points |
| `make kit-comparison` | writes `reports/kit_comparison.md` from the committed typical Liberty and the kit's |
| `make hardened-study` | writes `reports/hardened_stage.md`, both hardened variants on their schematics against the kit, and the variant and sizes chosen for each hardened cell |

Built files go to `build/`. The schematics in `xschem/`, the LEF in `lef/`, the Liberty in `lib/` and the models in `verilog/` are generated and committed, and the sign-off compares them with the ones just built.

## Required tools

The build needs `tclsh`, Magic, xschem, netgen, ngspice, KLayout with its Python module (`PYTHON_EXE` names that Python), the IHP SG13G2 kit under `PDK_ROOT`, OpenROAD-flow-scripts under `FLOW_HOME` with Yosys and OpenROAD, Icarus Verilog, GNU `time`, and `signoff`. `signoff run signoff/flare.toml` judges the library against the locked specification in `signoff/flare.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. Everything not met yet is listed with its reason in `signoff/pending`, and the verdict stays `SIGNOFF OPEN` while that list holds a row.

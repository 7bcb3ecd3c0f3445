=================================
pa15t design review of the plan
=================================

1. Findings
===========

The plan of pasize and pa15t was examined for three kinds of failure before any cell was drawn: ordinary operation, limits and bad input, and the time budget. A second reading added the cases DR-17 to DR-19. The table below gives each failing case, its severity, the change that answers it (or the reason there is none), and the test or sign-off run that covers it. Where the covering part is not built yet, the table names that part and `signoff/pending` holds its row.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - Liberty, Verilog and the library LEF with the site came only from `release`, which refuses while pending rows stand, so logic, liberty, arcs and lef could not pass and the block had no site.
     - `pasize views` writes the whole library into `build/` on every CI run, `signoff` and the block read it there, `[[rebuilt]]` holds the committed copies equal, and release gates on `signoff run --release`.
     - `make views` runs `pasize views` before every `signoff run` in CI, and `[[rebuilt]]` compares `cells/`, `lef/`, `lib/` and `verilog/` with `build/`. The `logic`, `liberty` and `arcs` checks pass for inv_2 and tap_1. The release command is not built yet (`pasize:study:release`).
   * - DR-2
     - high
     - tie_1 has no input, so the sweep cost had no delay or energy for it.
     - A cell with no input takes the output drop at 100 uA as D and the leakage as E.
     - Sweep test of tie_1 from both seeds, with the sweep (`pasize:study:sweep`).
   * - DR-3
     - high
     - With a 25% first step and a 0.02 um floor, buf_16 from seed A spent 10 of 12 iterations halving.
     - The floor is the larger of 0.02 um and 1% of the width, each iteration also tries the combined move, and a stop at the limit is reported as not converged.
     - Sweep test just past the iteration limit, with the sweep (`pasize:study:sweep`).
   * - DR-4
     - high
     - A DICE latch that writes only X0 and X2 at seed B sizes left X0 at 0.29 V (tt) and 0.34 V (ss), and the sweep would call it converged.
     - The latch writes all four nodes through clocked inverters, each seed start is checked and recovered by a stated rule, and no convergence is claimed from an infeasible point.
     - `benches/write_dice_lat_1.py` and `tests/test_write_bench.py`: both values written at seed A and seed B, tt and ss, after a 0.4 ns GATE pulse, with all four storage nodes within a few uV of their rails 1 ns after GATE falls, and the seed-A write path scaled by 1.25^-4 failing at ss while 1.25^-3 writes. Seed B needs no recovery. The sweep's recovery rule is built with the sweep (`pasize:study:sweep`).
   * - DR-5
     - high
     - Judging only Q after a strike on one stored value missed a cut cross-coupling.
     - Both stored values are struck, and Q and every storage node of the struck latch are judged.
     - `pasize strike` (`pasize/strike.py`, `tests/test_strike.py`) strikes both stored values and judges Q and every storage node. The patch `tests/faults/cut_cross_coupling.patch` exists, and its `[[fault]]` entry comes with dice_lat_1 in the library (`pasize:fault:cut_cross_coupling`).
   * - DR-6
     - high
     - In dice_dff_1 one latch is always transparent, so a strike at one clock phase never tested the other latch.
     - Master nodes are struck with CLK high and slave nodes with CLK low.
     - Strike report of dice_dff_1 listing nodes of both latches (`pasize:study:strike`).
   * - DR-7
     - high
     - One stored value found 4 of the 6 flipping pairs, and spacing all 6 net-wide cost 20 to 22 sites.
     - Pairs are the union over both stored values, and spacing is measured between sensitive junctions.
     - `tests/test_spacing.py::test_same_type_distance_is_edge_to_edge` (2.495 um and 2.5 um), the pair strikes of `reports/strike/dice_lat_1.pairs.tt.csv` (16 of 56 flip, in both stored values) and `benches/spacing_dice_lat_1.py`, which measures them on the GDS. The row `spec:dice_lat_1_pair_spacing` is judged once dice_lat_1 joins the library.
   * - DR-8
     - medium
     - Swapping D and GATE only in the layout is caught by LVS, so the fault never reaches the logic check.
     - The patch swaps them in both topology and layout.
     - The patch `tests/faults/swap_d_gate.patch` swaps the data and enable names of the topology. Its `[[fault]]` entry comes with dice_lat_1 in the library (`pasize:fault:swap_d_gate`).
   * - DR-9
     - medium
     - A sweep step that drops a finger can bring a flipping pair under 2.5 um.
     - Spacing is part of DICE feasibility, and the floorplan keeps same-value pairs apart.
     - Sweep test where the step would break spacing (`pasize:study:sweep`).
   * - DR-10
     - high
     - On 2 cores, characterisation with 10 ns windows took 29 min and CI about 71 min.
     - Windows sized per grid point, neighbour-started 8-step searches, one ngspice process per arc group, benches run once under `signoff`, kit comparisons out of CI.
     - Windows are sized per grid point from an RC estimate of the output devices and checked for settling, with one wider retry, and each arc group runs in its own ngspice process (`pasize/char.py`). Setup and hold searches are not built yet (`pasize:study:characterisation`). CI time on `taskset -c 0,1` is reported with each cell (`pasize:study:ci_two_cores`).
   * - DR-11
     - low
     - At ss an inv_2 at 0.33 pF gives a 1.69 ns output slew, outside a 1.5 ns index.
     - The ss input index runs to 5 ns, and every output slew must lie inside its corner's index.
     - Every `pasize char` run refuses a table whose output slew passes the last input slew (`check_record`), and `tests/test_char.py::test_output_slew_just_past_the_last_index_fails` holds a case 0.001 ns past it. inv_2 at 0.33 pF reaches 1.414 ns at tt and 2.493 ns at ss (`make views`, commit 00f102f).
   * - DR-12
     - low
     - Pins on tracks 0 and 14 lie under the 0.48 um rails.
     - Pins use tracks 1 to 13, set once in the template.
     - `tests/test_draw.py::test_no_pin_on_rail_tracks` on a drawn inv_2.
   * - DR-13
     - medium
     - The sky130hd platform names other hd cells, and buffer removal could delete buf_16 from the block.
     - Every hd name is replaced or removed, and the block's instances are kept through the flow.
     - The `routed` check passes with every configured cell used as drawn. `make block` runs `block/generate.py --kept`, which fails when the final netlist has lost, changed or added an instance, and `block/make_platform.py` fails when a platform file still names a sky130hd cell. `tests/test_block.py` covers both with planted changes. buf_16 is not drawn yet, so its removal is not tried.
   * - DR-14
     - medium
     - Parallel sweep workers calling `signoff extract` share `build/extracted` and `build/signoff/pa15t`.
     - The layout, schematic and LEF paths of `signoff/pa15t.toml` go through the variable `build`, so each worker can pass its own `-D`, `--to` and `--out`.
     - Sweep test with two workers (`pasize:study:sweep`).
   * - DR-15
     - low
     - Tracing nets through diffusion joins source and drain under every gate.
     - Nets are traced through diffusion minus poly.
     - Spacing test on a fixture with a shared gate (`pasize:study:spacing`).
   * - DR-16
     - low
     - A 0.5 fC absolute bracket cannot support the 0.9 and 1.1 confirm runs when Qcrit is under 5 fC.
     - The bracket is 1% of its lower end, at most 30 steps.
     - `reports/strike/kit_dlxtp_1.tt.csv` and `.ss.csv`: the kit latch's least Qcrit is 6.9 fC to 8.5 fC, and every row is bracketed by confirm runs at 0.9 and 1.1 times it. `tests/test_strike.py` brackets a test latch's Qcrit at 0.99 and 1.01 times it.
   * - DR-17
     - high
     - A strike on the master of dice_dff_1 0.2 ns before CLK falls is copied into the slave while it is still transparent, and the slave holds it after the edge. A bench that strikes 1 ns into the hold phase and judges 3 ns later, while the slave is still open, reports no upset. Not simulated yet, because dice_dff_1 is not drawn.
     - The strike bench of dice_dff_1 must also strike master nodes at times up to and through the falling CLK edge and judge the slave 3 ns after that edge. Driving the four slave nodes from the four master nodes through one clocked inverter each is the candidate circuit fix.
     - Built with dice_dff_1 and its strike bench (`pasize:strike:master_at_clock_fall`).
   * - DR-18
     - medium
     - Liberty holds only setup and hold for the DICE cells, so a GATE or CLK pulse too short to turn the four nodes over against the loop passes timing analysis while the latch keeps its old value. Not simulated yet, because the DICE cells are not drawn.
     - At each corner, the shortest GATE high, CLK high and CLK low pulses that write both values at the slowest clock slew are measured and written to Liberty as `min_pulse_width`.
     - dice_lat_1's GATE high pulse is measured at the slowest GATE slew and written as `min_pulse_width` (1.51 ns at tt, 5.51 ns at ss), and the `arcs` check of `signoff` finds the latch working at it. The CLK pulses of dice_dff_1 come with that cell (`pasize:liberty:min_pulse_width`).
   * - DR-19
     - medium
     - Cutting characterisation to a third leaves about 29 minutes for `signoff` on two cores, while `signoff` takes 25 minutes on eight. Parallel steps slow by 1.6 to 3.2 times on two cores, so the finished library would take 71 to 111 minutes.
     - `signoff run` is measured on two cores with the first batch, and the projected total for 11 cells, with benches and faults, must be under 60 minutes before the second batch starts. The project's benches are made faster where it is not.
     - Measured with the first batch (`pasize:study:ci_two_cores`).

2. Layout decisions of the first build
======================================

The first build made the layout decisions below, which go beyond the plan or refine it. The routing channel holds two li1 tracks on met1 tracks 6 and 7, which leaves finger maxima of 1.655 um (nfet) and 1.95 um (pfet). The channel router runs trunks in li1 and in poly, and met1 trunks are not built. Contact and gate columns are packed at a 0.215 um half pitch, so pins reach the x grid through li1 pads. tap_1 pulls its swapped implants one implant spacing back from the well edge. The n and p groups of a stage share one finger count.

These decisions were examined by a separate reading with short runs on scratch topologies. The findings are listed in the table below, in the same form as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - AR-1
     - high
     - The DICE storage core (stage k with gate Xk, p drain X(k+1), n drain X(k-1)) needs 6 channel tracks in the best of the 384 stage orders and flips that were routed, and 376 of them form constraint cycles. The channel has 2.
     - Fixed by the grid router, whose met1 runs over every column (section 6).
     - The test cell dice_core_1 at seed A and seed B in `make cases`, and `tests/test_layout.py::test_case_cell_width`.
   * - AR-2
     - high
     - A stage has one gate net over full-height poly, so series stacks, split gates and clocked inverters cannot be expressed. The majority mirror gate on shared stages does not route.
     - Fixed in part. Cells are placed from their device lists, with series chains, split gate columns and a layer per subnet. The majority gate now fails only where a net must cross the li1 of its output XB from row to row, which needs met1 trunks.
     - The test cell maj_mirror_1 at seed A and seed B in `make cases` (drawn on the grid router of section 6), with nand2_1 and clkinv_1.
   * - AR-3
     - high
     - A buffer whose output stage has two fingers needs the first stage's drain as a gate trunk across its own drain column, and the li1 trunk would short.
     - Fixed. A gate net with a drain routes in li1 with poly contacts at its gates, or in poly where li1 is blocked, and the contacts may sit beside their gates.
     - `tests/test_layout.py::test_case_cell_width` (buf_2 at n 2.6 um and p 4.0 um), and buf_2 at seed A (four p fingers in its output stage) and seed B in `make cases`.
   * - AR-4
     - high
     - tie_1 gives no pin for LO, whose only contact column lies 0.03 um off the nearest grid column.
     - Fixed. The grid router joins a pin only at a track crossing and reaches it through li1 along the track (section 6), which replaced the li1 stub.
     - `tests/test_draw.py::test_tie_pins_lie_on_crossings` and `tests/test_pins.py`. tie_1 passes drc, lvs and lef in `signoff run`.
   * - AR-5
     - high
     - Magic keeps a poly contact 0.235 um (licon.9 plus psd.5a) from p diffusion, more than licon.14. A pfet finger over 1.95 um with a contact on track 7 failed DRC.
     - Fixed. The rule table holds licon.9 and psd.5a, the template check uses them, the pfet finger maximum is 1.95 um, and pin contacts keep the larger spacing to p diffusion.
     - `tests/test_grid.py::test_gr1_contact_keeps_licon9_and_psd5a_from_p_diffusion`, and `tests/test_draw.py::test_finger_maxima_leave_a_poly_contact_track` with a pfet maximum of 1.955 um.
   * - AR-6
     - high
     - inv_2 at n 16 um and p 56 um (29 fingers) placed its pin contact 0.015 um from a gate of the same net, which broke poly.2 in both decks.
     - Fixed. Same-net notches are judged on the merged drawing, and the grid router moves the net off them (section 6).
     - The case `tests/cases/inv_2_wide.toml` runs through drc, abutment, lvs and lef in `make cases`. The generator before the fix failed drc on it.
   * - AR-7
     - medium
     - Edge npc shapes of pin contacts on different channel tracks overlapped by 0.03 um at a shared cell edge, which broke npc.1 in the abutment check. The case was drawn by forcing one inv_2's pin contact onto track 7.
     - Fixed, and replaced when the channel came to follow each cell's rows. npc now keeps half of npc.2 from the cell edges, so neighbours in any flip keep npc.2, and npc pieces of one cell closer than npc.2 are joined.
     - `tests/test_draw.py::test_npc_keeps_off_the_cell_edges`, and the `abutment` check of every case build.
   * - AR-8
     - medium
     - The shared finger count rejects ordinary sweep steps. Seed A with the pfet stepped up to 4.375 um needs 3 fingers and leaves n fingers of 0.335 um.
     - Fixed. Each group takes the least finger count that keeps its fingers within the maximum, and gate columns with one side only carry the extra fingers.
     - `tests/test_layout.py::test_seed_a_up_step_draws`, `tests/test_draw.py::test_groups_take_their_own_finger_counts`, and inv_2 at seed A with the pfet stepped up 25% in `make cases`.
   * - AR-9
     - low
     - Single-column pins are one mcon wide, so a block whose rows are off the 0.46 um and 0.34 um grids leaves no access point. Two pins reached only at one x on tracks 6 and 7 would crowd met1.
     - Fixed. Each pin takes a second crossing on another met1 track where a free path reaches one, and the block's core origin now lies off both grids (9.43, 10.27 um). A probe with the rows shifted by 0.23 um and 0.07 um passed the `routed` check before the origin was moved.
     - The `routed` check of every CI run, on the block with its origin off the grids.

3. Characterisation and views
=============================

The characteriser runs one ngspice process for each arc of each cell and corner, and one more for pin charge, quiet-input energy and leakage. Each grid point is a transient in which the related input rises and then falls, with sources and loads set by `alter`. Its half windows are sized from RC estimates of the nets on the longest gate-to-drain path from the switched input, and a point whose output has not settled, or whose supply current has not fallen back to the leakage of its state, is run once more with four times the window. Internal energy is the supply energy of each half less the DC leakage of the states it passes and, on a rising output, the load's C V squared. The Liberty writer takes the larger of rise and fall pin capacitance and the largest leakage state.

One fresh helper examined this design by working concrete cases on its own netlists of tie_1, maj3_1, vote3e_2 and buf_16, at commit 00f102f. The findings are listed in the table below, in the same form as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - CR-1
     - high
     - A buf_16 with a 1x first stage at tt (0.01 ns, 0.5 fF) gave 0.1685 pJ of rise plus fall energy, where a long window gave 0.2363 pJ, because the supply current at the window ends (65 uA) was taken as leakage once the output had settled.
     - Fixed. The DC leakage of each state is subtracted, and a point is run again where the current left at the ends of the halves, held for another half, would add more than 5% of the rise plus fall energy plus 0.1 fJ. Windows follow the longest gate-to-drain path from the switched input, so the inner stage of a buffer is given its own time.
     - `tests/test_char_two_stage.py` compares a buffer with a 1x first stage and a 16x output (`tests/cases/buf_weak_16.spice`) with a 20 ns window, within 5% for energy. `tests/test_char.py::test_tail_just_past_the_limit_is_run_again` and `test_leakage_of_each_state_is_subtracted` hold the limit and the subtraction.
   * - CR-2
     - medium
     - The quiet-input energy of maj3_1 pin A at 1.5 ns was 15 times low, because its window was the ramp plus 0.1 ns and was never checked.
     - Fixed. Quiet-input windows are sized from the outputs, and the supply current test of CR-1 applies to them.
     - Covered only by the unit tests of CR-1. A maj3_1 cross-check against a long window comes with maj3_1 (`pasize:cell:maj3_1`).
   * - CR-3
     - high
     - On two cores vote3e_2 alone took 637 s at tt and ss and maj3_1 207 s, against about 10 minutes for all 11 cells. Each `reset` cost 0.17 s.
     - Partly fixed. `alter` replaces `alterparam` and `reset` (inv_2 arc deck 16 s to 12 s), pin and leakage runs share one process, and the longest decks start first. Screening side states is not built.
     - CI time on `taskset -c 0,1` with each cell (`pasize:study:ci_two_cores`). With the fixes, the stand-in netlists of five cells ran 1000 s on two cores before CR-10 stopped them.
   * - CR-4
     - medium
     - inv_2 reaches a tt output slew of 1.454 ns at 0.33 pF, under the 1.5 ns index by 3%. With 0.9 um pfet fingers the run stops at 1.535 ns, so a sweep down-step on the pfet would read as a failed measurement.
     - Not fixed. The index and load ranges are the plan's, so index closure becomes a stated feasibility limit of the sweep.
     - `pasize:sweep:slew_closure`, with the sweep.
   * - CR-5
     - medium
     - `pasize compare vote3e_2` stopped because sky130_fd_sc_hd__maj3_2 has no pin E.
     - Fixed. The kit cell keeps the outputs it has, and the others are written with no counterpart.
     - `tests/test_compare.py::test_output_without_a_kit_counterpart_is_written_blank`.
   * - CR-6
     - medium
     - tap_bench printed tie_ohm = 1 for a tap with no VNB tie, because ngspice reads a node fed only by a current source as 1 ohm.
     - Fixed. A 1 Gohm guard ties each body to its rail, so an open tie reads 1e9 ohm.
     - `tests/test_tap_bench.py::test_open_tie_reads_as_the_guard`.
   * - CR-7
     - low
     - The characteriser bound & before ^, and the views bound ^ first, so "A&B^C" gave different arcs in the tables and in Liberty.
     - Fixed before the review ended. One parser serves both.
     - `tests/test_char.py::test_xor_binds_before_and`.
   * - CR-8
     - low
     - `w=1.0.0` and undecodable netlists gave tracebacks, a kit without combined models gave only an ngspice exit status, `--corner ""` and `--corner tt,tt` ran, and `1meg` read as 1e-3.
     - Fixed. Each stops with a message naming the file and value.
     - The bad-input tests at the end of `tests/test_char.py`.
   * - CR-9
     - medium
     - Magic extracts each tap tie as a 1 mOhm wire, so tap_bench meets the 50 ohm tie limit whatever the contacts. tap_1 has four licons on each tap, which at the contact resistances of the kit's Magic tech file gives 155.6 ohm for VNB and 55.6 ohm for VPB. Found by reading the extracted netlist, not by the helper.
     - Not fixed. A contact-count estimate stands in (`pasize/ties.py`), and tap_1 must get more tap contacts.
     - `tests/test_ties.py::test_tap_1_ties_meet_the_limit`, a listed miss (`pasize:tap_1:tie_resistance`).

The table below adds cases found afterwards. CR-10 came from a two-core run of the characteriser on the helper's stand-in netlists of tie_1, inv_2, maj3_1, vote3e_2 and buf_16 with the fixes above, and CR-11 from a filed issue that ran the extracted maj3_1 in each side-input state.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - CR-10
     - medium
     - At ss the vote3e_2 stand-in (arc B to E, slew entry 3, load entry 3) still drew 204 nA at the end of a 19 ns half, against 7.5 nA of leakage from the operating point of the same state. The tail test compares the two, so it never passed, and the run stopped after 1000 s with no settled result.
     - Not fixed. The tail test should ask whether the current has stopped changing, and the leakage it subtracts should be the current that it settles to.
     - `pasize:char:steady_current`. No cell of the library has such a netlist yet.
   * - CR-11
     - low
     - Each entry of a maj3_1 table is the larger over two side-input states, and no document said so, which left hold checks through it looking safe.
     - Fixed. Section 1 of the README states it.
     - None, because only a document changed.

The helper also suspected, without showing them: the energy of two outputs that switch together (only the arc pin's load is subtracted), the drive of stacked outputs in the window estimate (retries cover it), a transient that aborts with "timestep too small" (the run stops with the deck named), and the leakage operating point of a bistable DICE cell, which may settle in either stored value.

4. Routed block and tie_1
=========================

The block generator writes a structural netlist of every configured cell with signal pins, and OpenROAD-flow-scripts places and routes it on a platform made from sky130hd. Every instance and signal net is marked dont_touch, and the steps that need a buffer are replaced while the library has none. tie_1 takes its LO pin through an li1 stub to the nearest track crossing.

One fresh helper examined these changes at commit 7464489, with runs on a copy of the project and on scratch libraries. It found no failure of the pin stub in 1360 drawn variants, three of which also passed the drawn checks of `signoff`. Its findings are listed in the table below, in the same form as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - BR-1
     - medium
     - The generator found clock pins only by `clock : true`, which the library's Liberty writer does not write. A stand-in dice_lat_1 whose GATE was marked only by its latch group had every GATE tied to a tie output or a data net, with no error.
     - Fixed. A pin named by the `enable` of a latch group or the `clocked_on` of a flip-flop group is a clock pin, and a storage group that names no pin of its cell is an error.
     - `tests/test_block.py::test_latch_enable_marks_the_clock_pin` and `test_latch_without_an_enable_pin_fails`.
   * - BR-2
     - medium
     - With a stand-in buf_16 and 30 stand-in flip-flops, clock tree synthesis stopped on the dont_touch clock sinks (ODB-0370). The kept-instance check would also report the inserted clock buffers as added instances.
     - Not fixed. Before the clock tree is built, a hook must clear dont_touch on the clock nets and their sinks and set it again after CTS, and the kept-instance check must accept buffers that lie only on clock nets.
     - `pasize:block:clock_tree`, with buf_16.
   * - BR-3
     - medium
     - The platform always named tap_1 as the filler, so a configured fill_1 would never be placed and the `routed` check would fail its `uses` item.
     - Fixed. Configured cells with no signal pin other than the tap are the fillers, and tap_1 fills only while there is none.
     - `tests/test_block.py::test_filler_cell_fills_the_rows`.
   * - BR-4
     - medium
     - The core was fixed at 12 rows of 130 sites. With the second batch at the widths of the kit neighbours, 24 copies of each cell would need about 146% of it. Reached by arithmetic, without a run.
     - Fixed. The generator sizes the core from the LEF widths of the instances at 40% utilisation, in whole rows of 130 sites and at least 12 rows, and writes it to `build/block/area.mk`, which `block/config.mk` includes.
     - `tests/test_block.py::test_core_grows_to_hold_the_cells` and `test_core_rows_of_whole_sites_off_the_pin_grid` at 24 and 400 copies.

The helper also checked, by runs, that `remove_buffers` keeps a dont_touch buffer, that taps placed at the kit's distance of 14 um meet the latch-up rules in Magic's full rules with a filler that has no tap, and that the `block` target takes 85 s on two cores. It suspected, without showing them: that no pin function yet keeps the met1 of an L1M1_PR via clear of in-cell met1 (no cell draws in-cell met1 yet), that one net's stub could take the only crossing of a net placed later, that a 0.03 um wide rectangle in a LEF pin may trouble a strict LEF reader, and that `repair_clock_inverters` would meet dont_touch if an inverter ever drove clock sinks.

5. Placement and channel
========================

This section describes the generator as it was built before the grid router of section 6, which replaced its channel router and the filter of plans with a short or a cycle.

The generator places each cell from the device list of its topology, which also writes the schematic. Each group takes its own finger count. n and p fingers on one gate net share a gate column, and the other fingers are paired as split columns, with the poly cut in the channel. An order search chains shared diffusion, with at most one break more than the fewest, drops plans whose channel has a short or a constraint cycle, and keeps the 24 narrowest of the rest. A junction that joins nothing else has no contact and sits at the poly pitch. The channel's tracks follow from each cell's rows, and the router places trunks, contact ends and the pin contacts of gate nets by a search that judges every shape in nanometres against the rows and the pieces already placed. A piece that finds no room widens the diffusion columns beside it, the room is taken back where the plan still routes, and then the next plan is tried, up to 32 failed attempts a cell. Contacts of the rows are packed toward the rails, npc keeps half of npc.2 from the cell edges, and each pin keeps room for the router's via beside the pins of other nets.

The change was examined before it was built, and the findings GR-1 to GR-5 below come from that reading. They are given in the same form as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - GR-1
     - high
     - At the maj3_1 stack widths of seed B (n 1.3 um, p 2.0 um), counting every track between the contact strips takes tracks 4 to 7, but an li1 trunk on track 4 lies 0.01 um from a centred n strip, and a poly contact on track 7 lies 0.185 um from the p diffusion, where 0.235 um is needed.
     - Fixed. Two track sets come from the rule table and the cell's own rows: li1 tracks keep li.3 from the contact strips, and poly-contact tracks keep licon.14 from n diffusion and licon.9 plus psd.5a from p diffusion. Contacts packed toward the rails free track 4 for li1 at these widths.
     - `tests/test_grid.py::test_gr1_seed_b_tracks` and the four `test_gr1_*` limit tests, each with a case at the limit and one 0.005 um past it. With the grid router the track sets are no longer lists of their own: a poly contact or an li1 node that breaks these rules is not offered.
   * - GR-2
     - high
     - A gate beside a shared junction (0.36 um pitch) has no room for its 0.27 um poly pad with poly.2 to the next gate, which needs 0.42 um. Column steps would have accepted a pad 0.15 um from that gate.
     - Fixed for the cells drawn here. Every contact is judged in nanometres against the rows and the other pieces. A net that finds no room widens the diffusion columns beside its gates, a shared junction first to the contacted pitch and then by half a site a round, up to 4 rounds, and contacts may also sit 0.125 um or 0.205 um beside their gates.
     - `tests/test_grid.py::test_gr2_middle_gate_contact_on_its_column` (0.42 um fits, 0.415 um and 0.36 um do not). nand2_1, clkinv_1 and the mirror majority gate maj_mirror_1 pass drc, abutment, lvs and lef at seed A and seed B in `make cases`.
   * - GR-3
     - high
     - A split column (GATE on n, GATE_B on p) needs its two pads 0.54 um apart, more than one track of 0.34 um. dice_lat_1 has eight such columns.
     - Fixed for the cells drawn here. Split columns are judged like any other pair of pieces, so their contacts land two tracks apart or beside each other.
     - `tests/test_grid.py::test_gr3_split_column_pads_keep_poly2` (0.54 um apart passes, 0.535 um clashes) and `test_gr3_split_column_contacts_two_tracks_apart`. clkinv_1 passes drc and lvs at both seeds in `make cases`. dice_lat_1 itself is drawn with its own issue (`pasize:cell:dice_lat_1`).
   * - GR-4
     - high
     - With only outer limits, inv_8 at seed B has 1.735 um n and 2.0 um p fingers and no track for the poly contact of A, and buf_16 cannot reach its second stage's gates.
     - Fixed. The finger maxima stay as upper limits. A cell whose plans do not route is folded, one group at a time and the tallest first, to one finger more until it routes, and a cell that routes at no folding is an error naming the groups folded.
     - `tests/test_layout.py::test_gr4_widths_draw` (n 1.735 um and p 2.0 um, and 0.005 um under both), `test_tall_clocked_inverter_is_folded`, the `test_fold_*` tests, and the stand-ins of inv_8 and buf_16 at both seeds in `make cases`.
   * - GR-5
     - high
     - OpenROAD reaches an li1 pin with L1M1_PR, whose met1 is 0.29 x 0.23 um. A crossing beside in-cell met1 or another mcon meets the LEF check but cannot be reached.
     - Fixed. A pin joins only a track crossing, where it reserves the L1M1_PR footprint against every in-cell met1 and mcon, its own net's included (RC-3). Each pin then takes a second crossing on another track where a free path reaches one, and in-cell met1 and its mcons are OBS in the cell LEF.
     - `tests/test_grid.py::test_rc3_*`, `tests/test_router.py::test_second_pin_keeps_m12_from_in_cell_met1` (0.14 um clear, 0.135 um moved), `tests/test_lef.py::test_metal_joined_through_mcon_is_obs`, `tests/test_pins.py` and the routed block.

After the change was built, one fresh helper examined it at commit 35313f7, with runs on a copy of the project. It drew stand-ins of the second-batch cells and the four test cells at both seeds, limit and bad-input cases, and timed each draw on one core. Every cell that drew passed drc, abutment, lvs and lef in its runs. It did not route a block or run pex or characterisation. Its findings are listed in the table below, in the same form as section 1. RV-1 to RV-8 were shown by runs, and RV-9 to RV-12 were reached by reading the code.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV-1
     - high
     - Stand-ins of maj3_1, dice_lat_1, maj3_4, vote3e_2 and dice_dff_1 do not draw at seed A or B, with a free order or, for dice_lat_1, a fixed one. Each plan leaves a net that must cross another net's li1 or poly from row to row, so the cells that GR-2 and GR-3 name cannot be drawn yet.
     - Fixed by the grid router, whose met1 crosses any column. The mirror majority gate and the DICE storage loop draw at both seeds.
     - maj_mirror_1 and dice_core_1 in `make cases` (section 6). maj3_1 and dice_lat_1 themselves are drawn with their own issues.
   * - RV-2
     - high
     - buf_16 at seed A (n 10 x 1.6 um, p 29 x 1.93 um) failed in all 24 plans. They were near copies of one search prefix, and each put the paired XB fingers between the A fingers, which no track order can route.
     - Fixed in part. A plan whose channel has a short or a constraint cycle is dropped before the plans are ranked, and the search takes fingers on the gates just placed first, so a gate net's fingers stay together. buf_16 at seed A was not drawn again after the change.
     - `tests/test_placer.py::test_plans_place_every_finger_once`. The filter of plans with a short or a cycle went with the old router, because met1 crosses both. buf_16 is drawn with its own issue.
   * - RV-3
     - high
     - Folding is not built. clkinv_1 with one n finger of 1.5 to 1.655 um and one p finger of 1.8 to 1.95 um finds no track for the pin contact of GATE, and a 25% step of its pfet (1.5 to 1.875 um) makes it infeasible.
     - Fixed by folding. clkinv_1 at the finger maxima (n 1.655 um, p 1.95 um) draws with one group folded.
     - `tests/test_layout.py::test_tall_clocked_inverter_is_folded` and `tests/test_steps.py`, which draws every test cell after a 25% step up and down of each group from both seeds.
   * - RV-4
     - high
     - buf_16 took 101 s to draw at seed B and 453 s at seed A with a fixed order, which would put its sweep past the plan's drawing budget. Widening went on after a plan had routed, every rule check read every fixed shape, and failing plans were searched twice.
     - Fixed in part. Widening stops at the best width found, rule checks read only the fixed shapes near a piece, and a cell stops after 32 failed attempts. buf_16 at seed B now draws at 23 sites (10.58 um, against 12.88 um before) in 65 s on one core at commit 6286ee6. Failing plans are still searched twice, first with contacts on their columns.
     - The draw times of `make cases` in CI. A time test is not written yet.
   * - RV-5
     - medium
     - Widening added room beside every gate of the stuck net, so buf_16 grew by 40% at seed B, and a stuck net with no gate got no room at all.
     - Fixed. Room is added beside the columns of the piece that found no room, and once a plan routes the added room is taken back one column at a time where the plan still routes. nand2_1 at seed A went from 7 to 6 sites.
     - nand2_1 and buf_2 at seed A in `make cases`.
   * - RV-6
     - high
     - Pins of two nets sat one track apart in one column (clkinv_1 at seed B, GATE_B at 0.69, 2.55 um and Y at 0.69, 2.89 um). Two L1M1_PR vias there leave 0.17 um between mcons (ct.2 needs 0.19 um) and 0.11 um between met1 pads (m1.2 needs 0.14 um). No block was routed to show the router failing.
     - Fixed. Each pin keeps room for the via at its crossing, with its met1 taken as 0.29 um square for either turn, against the pins of other nets, both in the channel search and for pins on li1.
     - `tests/test_grid.py::test_rc3_pins_apart_in_x` (0.43 um apart along a track passes, 0.425 um does not) and `test_rc3_pins_on_adjacent_tracks_conflict`.
   * - RV-7
     - medium
     - A fixed order that puts the p device in the n place drew an nfet and failed lvs.
     - Fixed. Each device of a fixed order must stand in the row of its kind.
     - `tests/test_placer.py::test_fixed_order_keeps_kinds_in_their_rows`.
   * - RV-8
     - low
     - `width = nan`, `max_fingers = inf` and a device kind "N" ended in Python tracebacks, and `max_fingers = 1.5` was read as 1.
     - Fixed. Numbers must be finite, max_fingers must be whole, and a device kind other than n or p is an error.
     - `tests/test_draw.py::test_sizes_need_finite_and_whole_values` and `tests/test_placer.py::test_unknown_device_kind_fails`.
   * - RV-9
     - medium
     - A search stopped by its step limit read like a full channel and led to widening.
     - Gone with the depth-first search. The grid router stops after the round limit of `rules/router.toml`, and the plan is then widened beside the places still contested.
     - `tests/test_router.py::test_unsolvable_graph_names_nets_and_places`.
   * - RV-10
     - medium
     - Under a fixed order only about the last seven units' orientations are varied within the 20000 search steps, so the plans of a long fixed order such as the DICE cells' are near copies.
     - Not fixed. It is watched with dice_lat_1, which brings the first long fixed order.
     - The dice_lat_1 issue.
   * - RV-11
     - low
     - The li.6 area was read but no longer used, and a poly-contact li1 pad sits exactly at it (0.0561 um2).
     - Fixed. The pad is made long enough for li.6 and keeps li.5 at its ends.
     - The pad shape of `pasize/grid.py` (`Drawing.contact`), drawn in every case cell that passes drc in `make cases`.
   * - RV-12
     - low
     - The track sets take the innermost diffusion and contact strip of the whole cell, so one wide group takes tracks from narrow neighbours too.
     - Fixed by the grid router. Each node and contact is judged against the shapes near it, so a wide group takes tracks only where it stands.
     - `tests/test_grid.py::test_gr1_*`.

6. Grid router
==============

The channel router's depth-first search over trunk orders was replaced by a router on a grid graph with negotiated congestion. The graph's nodes are the column centres and the track crossings on tracks 1 to 13 in li1 and met1, and the gate columns in poly. Its edges are li1, met1 and poly wires, mcon vias and poly contacts on their gate or 0.125 um or 0.205 um beside it. A signal pin is a sink joined only to track crossings, and its edge reserves the L1M1_PR footprint. Every part carries its shapes, and a part that breaks a rule against the rows, the rails or the cell sides is not offered to the nets that it would break. Nets grow as trees of shortest paths in a fixed order, and PathFinder rounds raise the present and history cost of every contested place, up to the round limit of `rules/router.toml`. When no pair of parts clashes, the whole drawing is judged by `pasize/clearance.py`, and what it still finds (a same-net notch, for example) is fed back as a contested place.

The change was examined before it was built, and the findings RC-1 to RC-4 below come from that reading. They are given in the same form as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RC-1
     - high
     - inv_2 at 1.38 um has the li1 of Y between its two A gates. With poly contacts only at the gate centres the narrowest pad lies 0.045 um from Y, and with no poly strap both A gates must join on met1, which widens inv_2 to 4 sites. buf_16 at seed A has 29 XB gates with two poly-contact tracks, where same-net pads 0.16 um apart break poly.2.
     - Fixed. Poly contacts may sit 0.125 um along or 0.205 um across their gate column, poly straps join neighbouring gate columns on poly-contact tracks, and same-net notches are judged on the merged drawing.
     - `tests/test_grid.py::test_rc1_inv_2_seed_b_is_three_sites` and `test_rc1_offset_pad_keeps_li3_from_the_output_branch` (0.69 um clear, 0.685 um in conflict). The buf_16 stand-in is drawn with the third part of the generator work.
   * - RC-2
     - high
     - Pin terminals joined to li1 at column centres never sit on a track crossing, so the final pin check fails in every round.
     - Fixed. Track crossings are nodes of the graph, and a pin edge joins only a crossing of its net.
     - `tests/test_grid.py::test_rc2_pin_edges_land_on_track_crossings` and `tests/test_pins.py`, which draws every case cell and requires each signal pin to hold an mcon square inside its li1 at a crossing.
   * - RC-3
     - high
     - The cheapest tree of dice_lat_1's GATE put its pin beside its own via, so the L1M1_PR footprint overlapped in-cell met1, and a router that costs nothing for a net's own shapes returns the same tree each round.
     - Fixed. The footprint is owned by the pin and clashes with every in-cell met1 and mcon, its own net's included, and the clash raises the present cost of both parts.
     - `tests/test_clearance.py::test_pin_footprint_keeps_m12_from_its_own_net`, `tests/test_grid.py::test_rc3_pin_footprint_beside_met1` (0.14 um clear, 0.135 um in conflict) and `tests/test_router.py::test_pin_footprint_moves_its_own_net`.
   * - RC-4
     - high
     - Opposite-value storage pairs were left to the well boundary, but the vertical gap between the rows is 1.79 um at seed A, under 2.5 um in any stage order.
     - Fixed. The placer adds room between the stages of dice_lat_1 until each pair keeps 2.5 um along the row for junctions of one type, and the square root of 2.5 squared less the vertical gap squared for an n and a p junction.
     - `tests/test_placer.py::test_opposite_type_pair_takes_the_vertical_gap` (1.969 um at a 1.54 um gap, 5 nm either side), and the spacing bench of dice_lat_1, which measures the pairs that double strikes flip on the GDS (`spec:dice_lat_1_pair_spacing`).

The case cells drew as below in `make cases` at commit b5cb1c0, and `make draw-times` timed each draw on one core (`reports/draw_times.csv`). Every build passed drc, abutment, lvs and lef in `signoff`.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 15

   * - Cell
     - Seed
     - Sites
     - Rounds
     - Draw (s)
   * - inv_2
     - B
     - 3
     - 2
     - 0.13
   * - nand2_1
     - A
     - 5
     - 5
     - 0.25
   * - clkinv_1
     - A
     - 9
     - 13
     - 6.5
   * - buf_2
     - A
     - 7
     - 2
     - 0.52
   * - maj_mirror_1
     - B
     - 14
     - 7
     - 1.3
   * - maj_mirror_1
     - A
     - 24
     - 5
     - 1.9
   * - dice_core_1
     - B
     - 6
     - 11
     - 0.42
   * - dice_core_1
     - A
     - 9
     - 14
     - 1.3

After the router was built, one fresh helper examined it at commit 77ac4e5, with runs on its own clone: the case builds, about 120 draws of ten cells at both seeds and 25% steps through drc, abutment, lvs and lef, width grids, limit widths, pin access, repeatability under five hash seeds, and draw times on one core. Geometry was the same in every run, every pin sat on a track crossing with its footprint clear, and inv_2 kept 3 sites at seed B. Its findings are listed in the table below, in the same form as section 1. RR-1, RR-4 and RR-5 were shown by runs, RR-2 by runs of pytest, and RR-3 and RR-6 were reached by reading the code and then shown by runs.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RR-1
     - high
     - maj_mirror_1 at seed B with its output pfet at 0.75 um drew, but drc found a p contact 0.16 um off its diffusion (licon.1, licon.5a, licon.5c), and four more draws of two cells did the same. Beside a diffusion break, a contact column took the width of the wider finger through the diffusion column next to it.
     - Fixed. A contact column takes its width from the gate columns beside it only.
     - `tests/test_placer.py::test_contact_column_takes_the_width_of_its_own_finger`, with the narrower finger on either side (it failed before the fix), and `tests/test_steps.py`, which draws maj3_1 and every test cell after 25% steps.
   * - RR-2
     - high
     - The old router tests still imported the removed router, so pytest stopped at collection.
     - Fixed before the finding reached the project. The clone was taken before the new tests were committed.
     - `tests/test_grid.py`, `tests/test_router.py` and `tests/test_clearance.py`, run by `make test`.
   * - RR-3
     - medium
     - Same-net notches under poly.2 and li.3 reach the router only through the whole-drawing judgement, as history cost. aoi21_1 and nand3_1 at wide sizes spent several trials on such notches.
     - Not changed. Charging the judged places in the present cost of later rounds was tried on the router of commit 1cbedd1 with nine draws, gave the same widths, and slowed clkinv_1 at seed A from 7.2 s to 13.8 s, so it was left out.
     - The draw times of `reports/draw_times.csv`.
   * - RR-4
     - medium
     - clkinv_1 failed from one n finger over 1.315 um with a p finger over 1.61 um, a wider range than the pending row stated, and each infeasible point took 12 s to 30 s of widening.
     - Fixed by folding, and a finger split now tries at most 8 plans and widenings before it folds.
     - `tests/test_layout.py::test_tall_clocked_inverter_is_folded` and `tests/test_steps.py`.
   * - RR-5
     - medium
     - The README named `make draw-times`, but the clone had no such target, and the summary gave only the last routing's rounds.
     - Fixed before the finding reached the project (commit b5cb1c0). The trials of one draw are not counted.
     - `make draw-times` and `reports/draw_times.csv`.
   * - RR-6
     - low
     - One widening round added a step for each contested gate beside a diffusion column (690 nm at once), and the take-back retried a room set that had already failed.
     - Fixed. Each diffusion column takes one step a round, and an order and its added room are tried once.
     - The case builds in `make cases`. No unit test counts the trials.

The helper also suspected, without showing it, that the rotated via L1M1_PR_R (met1 0.23 x 0.29 um) would come within 0.125 um to 0.139 um of in-cell met1 at 107 pins, which matters only if OpenROAD turns the via, and that nand3_1 at n 6.0 um and p 7.0 um, which routed in round 37 of 40, may tip into failure with a small change of cost.

7. DICE latch, strike and spacing
=================================

dice_lat_1 writes each of its four storage nodes from its own write line through its own nfet gated by GATE, so the cell has no internal clock node. Its stages stand in a fixed order, and the placer adds room until every pair of storage nodes and write lines of two stages keeps 2.5 um between sensitive junctions. `pasize strike` strikes every node in both stored values in one ngspice session per corner, and `pasize spacing` measures the pairs on the GDS. The write path was examined before it was built, and the findings below are given in the same form as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DW-1
     - high
     - At seed B, a write line and a storage node of the other pair struck together flipped the latch at 150 fC each in a schematic run, while the pair list knew storage nodes only and the placer could chain two write inverters side by side.
     - Pairs are struck among storage nodes and write lines, write lines carry li1 labels, and the sensitive junction of a write line is the n diffusion of its nfet write device.
     - `reports/strike/dice_lat_1.pairs.tt.csv`: 16 of 56 pair strikes at 500 fC flip the drawn cell, 8 of them with a write line, and no storage node with its own write line. The spacing bench measures all 14 node pairs on the GDS (`spec:dice_lat_1_pair_spacing`, 3.357 um).
   * - DW-2
     - medium
     - The pfet master of dice_dff_1 did not write at seed B at any corner in a schematic run.
     - The flip-flop's seed-B start is expected to need the recovery of the sweep.
     - With dice_dff_1 (`pasize:cell:dice_dff_1`).
   * - DW-3
     - medium
     - The characterisation's netlist reader left out every device that was not a plain nfet or pfet without a word, so the kit's dlxtp_1 was read without its three special_nfet_01v8 devices, and a '+' continuation line would have been left out too. Found when the subcircuit readers of the characterisation and the strikes were made one, at commit 08e9dfd.
     - One reader in `pasize/spice.py` joins continuations; the characterisation reads special_nfet devices and fails on any other instance. A compare run of dice_lat_1 at tt after the fix still stopped on the kit latch's held leakage, which DW-4 mends.
     - `tests/test_char.py::test_netlist_reads_special_fets_and_continuations` and `::test_netlist_with_an_unknown_instance_fails`.
   * - DW-4
     - medium
     - The held leakage of a closed latch was the mean supply current of two halves of ten write gaps each, which had to agree within 5%. The kit's dlxtp_1 drew 0.20 nA and then 0.077 nA in 103 ns halves at tt, and a probe deck at commit fc38441 showed its current falling from 150 pA 20 ns after the write to 21 pA at 1 us, then staying within 2% of 20.6 pA up to 10 ms. So `pasize compare dice_lat_1` stopped before its report.
     - A closed state is held for 20 us (`leakage.held_ns` in the characterisation settings); its leakage is the mean current of the second half, which must lie within 5% of that of the quarter before. The compare report of dice_lat_1 is written. Our dice_lat_1 held states gave the same figures as before to five digits.
     - `tests/test_char.py::test_held_leakage_takes_the_last_half_once_settled` (4.9% and 5.1% in both orders), `::test_held_leakage_fails_where_q_is_lost_or_a_measure_missing`, `::test_held_time_must_pass_ten_write_gaps`; the four held states of dice_lat_1 against operating points from nodesets of X0 to X3 within 2% in `tests/test_char_latch_crosscheck.py::test_held_leakage_against_an_operating_point`.
   * - DW-5
     - medium
     - The reader of DW-3 failed on the kit's conb_1, which ties HI and LO through two sky130_fd_pr__res_generic_po instances, so `pasize compare tie_1` stopped. Comparisons run outside CI, so it showed only when the tie_1 comparison was run again at commit 274b5f6.
     - The reader takes a generic resistor as a link between its two nets, which a window path passes as it passes a channel; its resistance is not added to the estimate. Any other instance still fails.
     - `tests/test_char.py::test_netlist_reads_generic_resistors_as_links` (a path through a resistor, which fails with the link removed) and `::test_netlist_with_an_unknown_instance_fails` (a made-up model and a kit diode).

Every storage node, write line, DB and Q of dice_lat_1 was struck in both stored values and both polarities at tt and ss, and no single strike up to 500 fC flipped it (`reports/strike/dice_lat_1.tt.csv` and `.ss.csv`). The kit's dlxtp_1, struck alike, flips at 6.9 fC to 8.5 fC. The `cut_cross_coupling` fault, which gates X2's pull-up from X3, fails `spec:dice_lat_1_single_node`, and the `swap_d_gate` fault fails `logic`. The floorplan keeps more pairs apart than the strikes flip (every cross-stage pair, write-line pairs included), which costs area: dice_lat_1 is 36 sites (84.5 um2) against dlxtp_1's 15.01 um2.

8. Tap, filler and bad input
============================

tap_1 did not meet the well-tie limit of 50 ohm: its one column of four licons gave 155.6 ohm for VNB to VGND from the contacts alone. It is now 5 sites wide, with 4 rows of 5 licons on each tap under an li1 plate that joins the rail's li1 and its 5 rail mcons. Because `signoff` extracts a tap tie as a 1 mOhm wire, `tap_bench` reports the tie from a network of the drawn li1, licons and rail mcons, solved by ngspice at the Magic tech file's typical extract style. The table below gives the cases met on the way, in the same form as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - TP-1
     - high
     - At 4 sites (16 licons a tie) the contacts alone give 38.9 ohm, but the li1 plate adds 8.5 ohm, so VNB to VGND reads 47.4 ohm, 2.6 ohm under the limit.
     - tap_1 is 5 sites wide: 38.1 ohm for VNB and 17.8 ohm for VPB at the typical style, 56.1 ohm and 27.7 ohm at the high-resistance style (`reports/tap_1.txt`).
     - `tests/test_ties.py::test_tap_1_meets_the_well_tie_limit` and the `spec` row `tap_1_well_tie` of `signoff run`.
   * - TP-2
     - high
     - tap_1 was the block's filler, and at 5 sites it cannot fill the gaps that placement leaves (DPL-0002, a gap of 2 sites).
     - fill_1 (one site, no device) is drawn ahead of its batch as the filler, with `fill_bench` for the specification's isolation row.
     - The `routed` check and `tests/test_fill_bench.py`.
   * - TP-3
     - high
     - Growing the tap distance by the tap's extra width (15.84 um), so that the room between taps stayed the kit's, broke latch-up rules LU.2 and LU.3 at the row ends of the routed block.
     - The distance shrinks by the extra width instead (12.16 um).
     - The `routed` check and `tests/test_block.py::test_tap_distance_follows_the_tap_width`.
   * - TP-4
     - medium
     - A network of 20 nm squares took 19 s for both ties.
     - Squares of 40 nm give the same figure within 0.1% (47.35 ohm against 47.39 ohm at 4 sites) in about a second.
     - `tests/test_ties.py::test_strap_is_its_squares_and_contacts` holds the network to a strap's squares and contacts within 1%, and `test_tap_1_against_a_hand_calculation` holds tap_1 to a ladder calculation within 5% (the network gives 38.1 ohm, the ladder 37.8 ohm).

After the change, one fresh helper examined it with runs on its own clone: the network against finer grids (38.01 ohm at 20 nm, 37.90 ohm at 10 nm), a network built apart from `pasize/ties.py` and a hand ladder, broken copies of the tap, the whole `signoff run`, and the block with 40 copies. Its findings are listed in the table below, in the same form as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - TR-1
     - medium
     - At the high-resistance style VNB reads 56.1 ohm, over the limit, and the p licons alone give 42 ohm. The specification's corners both use the typical style.
     - Not changed. The limit applies to the typical style and the high figure is reported, as the issue asks. An mcon on every licon under a met1 strap was estimated at 29.7 ohm typical and 43.1 ohm high, at the cost of met1 tracks over the ties.
     - `reports/tap_1.txt`.
   * - TR-2
     - medium
     - fill_1 and tap_1 were CLASS CORE, so placement counted 809 fillers as design area (100% utilisation against 43%).
     - Fixed. tap_1 is CORE WELLTAP and fill_1 CORE SPACER, as in the kit.
     - `tests/test_draw.py::test_lef_class_of_taps_and_fillers` and the routed block.
   * - TR-3
     - medium
     - tap_1 is 11.73 um2 against 1.25 um2 for the kit's tap, and the taps take 8.4% of the block's core. Four sites read 47.35 ohm (5% margin), and three sites fail even with a strap.
     - Not changed. The area is the cost of the limit, and a narrower tap with a met1 strap was not drawn or checked.
     - None yet.
   * - TR-4
     - low
     - A licon half on its tap counted as a whole contact, and the figure did not change.
     - Fixed. A licon partly off its tap is an error.
     - `tests/test_ties.py::test_licon_partly_off_its_tap_fails`.
   * - TR-5
     - low
     - OpenROAD placed taps every 23.0 um with offsets of 11.5 um at a distance of 12.16 um, so the worst diffusion is about 12 um from a tap, by a calculation from the placed positions.
     - Not changed. The margin to the 15 um of LU.2 and LU.3 is about 3 um, and the `routed` check passes.
     - The `routed` check.
   * - TR-6
     - low
     - `tap_bench` reads `build/gds/pa15t__tap_1.gds`, not the `$build` folder of the configuration.
     - Not changed. The bench takes the GDS as an argument, and the configuration uses the default folder.
     - None.
   * - TR-7
     - low
     - `fill_bench` assumed the port order of the schematic.
     - Fixed. It reads the ports of the netlist and ties each well by name.
     - `tests/test_fill_bench.py::test_bench_follows_the_port_order`.
   * - TR-8
     - low
     - The network takes the tap diffusion as one node, and a sheet model of it added about 2%.
     - Fixed in the report, which now says so.
     - `reports/tap_1.txt`.

The helper also noted that `tap_1_isolation` reads 0.000227 nA at both corners, which looks like a solver floor rather than a junction leakage. It was not traced further.

Bad input was examined by a separate issue with a new user's mistakes. The template is now checked whole when it is read, the sizes refuse unknown keys and off-grid widths, the kit must be the template's, and every view of a cell is written under a temporary name and renamed with the others only after every check has passed, so that an interrupt or a refused cell leaves the old views. Each case is a test in `tests/test_draw_inputs.py`, `tests/test_cli.py` and `tests/test_draw.py`, and each failed on the code before the change. An operating-system error during the renames themselves, after every check, could still leave a mixed set.

9. Cases watched
================

The cases below were suspected but not shown. They are watched as the parts that they concern are built.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - State
   * - A tap cell's swapped implants against a flipped neighbour's 0.19 um overhang.
     - Seen on the first build of tap_1. Swapped implants that reached the well edge met the neighbours' implants corner to corner and broke nsdm and psdm width and spacing in the KLayout deck. The swapped regions of tap_1 now stop one implant spacing short of the well edge, and the `drc` and `abutment` checks of `signoff` pass for inv_2 beside tap_1 in every flip.
   * - Convergence of 500 fC strikes on RC-extracted netlists.
     - Open until the strike bench is built.
   * - Strikes at the GATE edge.
     - Part of DR-17 for the flip-flop. The latch case is open until the strike bench is built.
   * - `signoff run` time on two cores.
     - DR-19.

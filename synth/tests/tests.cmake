# ------------------------------------------------------------------------------
# tests.cmake   ctest registration of the onset-synth tests
# ------------------------------------------------------------------------------

find_package(Python3 REQUIRED COMPONENTS Interpreter)

set(KLAYOUT_PYTHON     "$ENV{PYTHON_EXE}" CACHE FILEPATH "Python with the klayout module")
set(PDK_ROOT           "$ENV{PDK_ROOT}"   CACHE PATH     "Folder holding ihp-sg13g2")
set(Z3_OTHER_WHEEL_DIR ""                 CACHE PATH     "z3 folder of a second z3-solver wheel")
set(ONSET_REPORT_DIR   ""                 CACHE PATH     "report lines saved by make cell-CELL")

set(klayout_python "${KLAYOUT_PYTHON}")
if(NOT klayout_python)
  set(klayout_python "${Python3_EXECUTABLE}")
endif()

cmake_path(GET PROJECT_SOURCE_DIR PARENT_PATH onset_root)
set(reports      "${ONSET_REPORT_DIR}")
if(NOT reports)
  set(reports "${onset_root}/build/reports")
endif()
set(rule_decks   "${PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks")
set(scripts      "${CMAKE_CURRENT_LIST_DIR}")
set(scratch      "${CMAKE_CURRENT_BINARY_DIR}/scratch")

set(tap_layers   "1/0,6/0,8/0,8/2,8/25,14/0,16/0,31/0,44/0,189/4")
set(logic_layers "1/0,5/0,6/0,8/0,8/2,8/25,14/0,16/0,31/0,44/0,189/4")
set(fill_layers  "8/0,8/2,8/25,14/0,16/0,31/0,44/0,189/4")

# synth_test(NAME PYTHON SCRIPT ARGS...): one run of SCRIPT in its own scratch folder
function(synth_test name python script)
  add_test(NAME ${name}
    COMMAND ${python} -B ${scripts}/${script}
      --synth   $<TARGET_FILE:onset-synth>
      --root    ${onset_root}
      --rules   ${rule_decks}/sg13g2_tech_default.json
      --deck    ${rule_decks}/sg13g2_maximal.drc
      --scratch ${scratch}/${name}
      ${ARGN})
  set_tests_properties(${name} PROPERTIES TIMEOUT 300 LABELS synth)
endfunction()

# ---- Read-back ---------------------------------------------------------------

synth_test(gds_readback.hvinv_x1 ${klayout_python} gds_readback.py
  --cell hvinv_x1 --labels A,Z,VDD,VSS --layers ${logic_layers})
synth_test(gds_readback.hvtap ${klayout_python} gds_readback.py
  --cell hvtap --labels VDD,VSS --layers ${tap_layers})
synth_test(gds_readback.hvtie ${klayout_python} gds_readback.py
  --cell hvtie --labels H,L,VDD,VSS --layers ${logic_layers})
foreach(cell IN ITEMS hvfill_1 hvfill_2)
  synth_test(gds_readback.${cell} ${klayout_python} gds_readback.py
    --cell ${cell} --labels VDD,VSS --layers ${fill_layers})
endforeach()

# ---- Bad inputs --------------------------------------------------------------

set(inverter cells/hvinv_x1/hvinv_x1.layout.toml)

synth_test(bad_input.truncated ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/truncated.layout.toml
  --expect "truncated.layout.toml line 13" --expect "end-of-file")
synth_test(bad_input.garbled ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/garbled.layout.toml
  --expect "garbled.layout.toml stage 0" --expect "network \"A & & B\" at column 5"
  --expect "expected a net name")
synth_test(bad_input.missing_rules ${Python3_EXECUTABLE} check_failure.py
  --cell ${inverter} --rules ${scratch}/bad_input.missing_rules/absent.json
  --expect "cannot read rule file" --expect "absent.json")
synth_test(bad_input.rules_without_cnt_f ${Python3_EXECUTABLE} check_failure.py
  --cell ${inverter} --drop-rule Cnt_f
  --expect "has no numeric value for Cnt_f")
synth_test(bad_input.rules_without_v1_b ${Python3_EXECUTABLE} check_failure.py
  --cell ${inverter} --drop-rule V1_b
  --expect "has no numeric value for V1_b")
# Via1 sit at track and site crossings, 0.42 - 0.19 = 0.23 um apart at the
# least; V1.b one grid step past that is refused
synth_test(bad_input.v1_b_past_pitch ${Python3_EXECUTABLE} check_failure.py
  --cell ${inverter} --set-rule V1_b=0.235
  --expect "leaves two Via1 of 190 nm closer than V1.b (235 nm)")
# and V1.b at exactly 0.23 um is taken
synth_test(v1_b_at_pitch ${klayout_python} rule_gaps.py
  --cell ${inverter} --set-rule V1_b=0.23 --contact 0.11)
synth_test(bad_input.deck_without_nw_c1_dig ${Python3_EXECUTABLE} check_failure.py
  --cell ${inverter} --drop-deck-rule NW.c1.dig
  --expect "states no value for NW.c1.dig")
synth_test(bad_input.pin_without_net ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/pin_without_net.layout.toml
  --expect "pin B has no net in the cell")
synth_test(bad_input.undriven_gate ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/undriven_gate.layout.toml
  --expect "gate net EN of MN0 is neither a pin nor driven")
synth_test(bad_input.not_series_parallel ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/not_series_parallel.layout.toml
  --expect "network \"(A & B) | (C & D) ^ E\" at column 19"
  --expect "'^' is not a series-parallel operator")
synth_test(bad_input.below_minimum ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/below_minimum.layout.toml
  --expect "MN0 is 250 nm wide, under the kit's minimum of 300 nm for sg13_hv_nmos")
synth_test(bad_input.narrow_fingers ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/narrow_fingers.layout.toml
  --expect "the fingers of MN0 are 250 nm wide, under the kit's minimum of 300 nm")
synth_test(bad_input.order_unknown_gate ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/order_unknown_gate.layout.toml
  --expect "the nmos order names C more often than the row has fingers on that gate")
synth_test(bad_input.order_crossed ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/order_crossed.layout.toml
  --expect "the given orders cross the poly columns of A and B")
synth_test(bad_input.fingers_inexact ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/fingers_inexact.layout.toml
  --expect "MP0 of 1505 nm does not divide into 5 equal fingers on the 5 nm grid")
synth_test(bad_input.nmos_on_vdd ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/nmos_on_vdd.layout.toml
  --expect "MN1 has a terminal on VDD, which an NMOS does not reach in the row")
synth_test(bad_input.gate_on_rail ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/gate_on_rail.layout.toml
  --expect "the gate of MP1 is on VSS, and tie-offs are not modelled")
synth_test(bad_input.routing_unknown_net ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/routing_unknown_net.layout.toml
  --expect "metal2 names Q, which is not a signal net of the cell")
synth_test(bad_input.placement_half ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/placement_half.layout.toml
  --expect "nmos and pmos are given together or not at all")
synth_test(bad_input.order_short ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/order_short.layout.toml
  --expect "the pmos order lists 1 fingers, but the row has 2")
synth_test(bad_input.fill_without_sites ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/fill_without_sites.layout.toml
  --expect "a fill needs sites, a whole number from 1 to 1000")
synth_test(bad_input.fill_with_pins ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/fill_with_pins.layout.toml
  --expect "a fill holds no transistors and no pins")
synth_test(bad_input.sites_on_logic ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/sites_on_logic.layout.toml
  --expect "sites is given for a fill only")

# ---- Stage networks ----------------------------------------------------------

# A pull-up must conduct exactly when its pull-down does not. The probe's
# series pull-up under a series pull-down leaves Z floating, and the
# register's output stage with one literal changed fights its pull-down.
synth_test(bad_input.not_dual ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/not_dual.layout.toml
  --expect "not_dual.layout.toml stage 0 (output Z): pullup \"A & B\" is not the dual of pulldown \"A & B\""
  --expect "neither network conducts at A=1 B=0")
synth_test(bad_input.dual_one_literal ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/dual_one_literal.layout.toml
  --expect "dual_one_literal.layout.toml stage 0 (output Q0): pullup"
  --expect "both networks conduct at R=0 S=0 X0=1")
synth_test(bad_input.two_drivers ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/two_drivers.layout.toml
  --expect "two_drivers.layout.toml stages 0 and 1 both drive Z")
synth_test(bad_input.device_drives_stage ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/device_drives_stage.layout.toml
  --expect "device 0 (MN1) has its drain on Z, which stage 0 already drives")
synth_test(bad_input.gates_past_limit ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/gates_past_limit.layout.toml
  --expect "stage 0 (output Z): 17 gate nets, more than the 16")
synth_test(bad_input.stage_without_pullup ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/stage_without_pullup.layout.toml
  --expect "stage_without_pullup.layout.toml stage 0 has no pullup")

# A stage on its own output solves at its lower bound. The register's
# parallel copies, a stage of 16 gate nets and explicit devices gated by a
# stage's output are taken too. Each of their solves is cut at 1000 units and
# must stop undecided, which only a source that loads can reach.
synth_test(solve.self_feedback ${Python3_EXECUTABLE} solve.py
  --cell tests/cases/self_feedback.layout.toml --max-sites 7 --least)
foreach(case IN ITEMS parallel_copies gates_at_limit device_gated_by_stage)
  synth_test(accepted.${case} ${Python3_EXECUTABLE} check_failure.py
    --cell tests/cases/${case}.layout.toml --rlimit 1000
    --expect "cell ${case}: placement check at" --expect "undecided")
endforeach()

# ---- Bad row templates -------------------------------------------------------

synth_test(bad_row.tracks_twice ${Python3_EXECUTABLE} check_failure.py
  --cell ${inverter} --row tests/cases/row_tracks_twice.toml
  --expect "Metal2 is listed twice in tracks")
synth_test(bad_row.tracks_metal6 ${Python3_EXECUTABLE} check_failure.py
  --cell ${inverter} --row tests/cases/row_tracks_metal6.toml
  --expect "tracks.vertical names a layer other than Metal1 to Metal5")
synth_test(bad_row.without_row_offset ${Python3_EXECUTABLE} check_failure.py
  --cell ${inverter} --row tests/cases/row_without_row_offset.toml
  --expect "has no taps.row_offset_um")
synth_test(bad_row.offset_past ${Python3_EXECUTABLE} check_failure.py
  --cell ${inverter} --row tests/cases/row_offset_past.toml
  --expect "taps.row_offset_um lies outside 0 to max_spacing_um")
# the offset at the spacing itself is taken
add_test(NAME row.offset_at
  COMMAND $<TARGET_FILE:onset-synth> --row ${onset_root}/tests/cases/row_offset_at.toml
    --rules ${rule_decks}/sg13g2_tech_default.json --deck ${rule_decks}/sg13g2_maximal.drc
    --site-lef ${scratch}/row.offset_at.lef --tracks ${scratch}/row.offset_at.tcl)
set_tests_properties(row.offset_at PROPERTIES TIMEOUT 20 LABELS synth)

# ---- Solver limits -----------------------------------------------------------

synth_test(unsat.too_wide ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/too_wide.layout.toml
  --expect "cell too_wide: model is unsat" --core-group row.nband)
synth_test(rlimit.hvinv_x1 ${Python3_EXECUTABLE} check_failure.py
  --cell ${inverter} --rlimit 1000
  --expect "cell hvinv_x1: " --expect "undecided")
synth_test(rlimit.not_a_number ${Python3_EXECUTABLE} check_failure.py
  --cell ${inverter} --rlimit abc
  "--expect=--rlimit takes a whole number from 1 to 4294967295, not \"abc\"")
synth_test(rlimit.edge.hvinv_x1 ${Python3_EXECUTABLE} rlimit_edge.py
  --cell ${inverter} --expect "bisection of the wiring")
synth_test(rlimit.edge.nand2 ${Python3_EXECUTABLE} rlimit_edge.py
  --cell tests/cases/nand2.layout.toml --expect "undecided (past the budget)")
synth_test(unsat.max_sites ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/th12_probe.layout.toml --max-sites 8
  "--trace-expect=th12_probe: placement check at 8 sites: unsat"
  --expect "cell th12_probe: model is unsat" --expect "core groups: ")
synth_test(max_sites.too_large ${Python3_EXECUTABLE} check_failure.py
  --cell ${inverter} --max-sites 1001
  "--expect=--max-sites takes a whole number from 1 to 1000, not \"1001\"")
synth_test(rlimit.too_large ${Python3_EXECUTABLE} check_failure.py
  --cell ${inverter} --rlimit 4294967296
  "--expect=--rlimit takes a whole number from 1 to 4294967295, not \"4294967296\"")

# ---- Determinism -------------------------------------------------------------

synth_test(determinism.hvinv_x1 ${Python3_EXECUTABLE} determinism.py --cell hvinv_x1)
synth_test(determinism.hvtap    ${Python3_EXECUTABLE} determinism.py --cell hvtap)
synth_test(determinism.th12_probe ${Python3_EXECUTABLE} determinism.py
  --source tests/cases/th12_probe.layout.toml)

# ---- libz3 version -----------------------------------------------------------

add_test(NAME z3_version.pinned
  COMMAND ${Python3_EXECUTABLE} -B ${scripts}/z3_version.py
    --synth $<TARGET_FILE:onset-synth> --pinned ${Z3_PINNED_VERSION})

# An empty or missing Z3_OTHER_WHEEL_DIR fails this test rather than skipping
# it, so that the refusal of another libz3 is never left untested.
add_test(NAME z3_version.other
  COMMAND ${Python3_EXECUTABLE} -B ${scripts}/z3_version.py
    --synth $<TARGET_FILE:onset-synth> --pinned ${Z3_PINNED_VERSION}
    "--other-wheel=${Z3_OTHER_WHEEL_DIR}")
set_tests_properties(z3_version.pinned z3_version.other PROPERTIES TIMEOUT 20 LABELS synth)

# ---- Multi-device cells ------------------------------------------------------

# The goal of each case is the lower bound on its sites from the column count
# (doc/synthesiser.rst), and at most 9 sites for the TH12 probe. make solves
# the cases once (target cases) and keeps each report line, which these
# tests read; the two given-order cases are not built by make and solve here.
foreach(entry IN ITEMS nand2:5 nand2_uneven:5 nor2:5 buffer:5 and3:8 th12_probe:9 th22_probe:8 folded_inverter:5
                    nand2_one_z:5)
  string(REPLACE ":" ";" entry ${entry})
  list(GET entry 0 case)
  list(GET entry 1 goal)
  add_test(NAME solve.${case}
    COMMAND ${Python3_EXECUTABLE} -B ${scripts}/solve.py --report ${reports}/${case}.txt --max-sites ${goal})
  set_tests_properties(solve.${case} PROPERTIES TIMEOUT 20 LABELS synth)
endforeach()
foreach(case IN ITEMS nand2_given_ab nand2_given_ba nand2_given_one_z)
  synth_test(solve.${case} ${Python3_EXECUTABLE} solve.py
    --cell tests/cases/${case}.layout.toml --max-sites 5)
endforeach()

# NAND3 is bound by its PMOS row (7 sites, against 6 for the NMOS row) and
# NOR3 by its NMOS row, so the bound must take the wider row in both orders.
foreach(case IN ITEMS nand3 nor3)
  add_test(NAME solve.${case}
    COMMAND ${Python3_EXECUTABLE} -B ${scripts}/solve.py --report ${reports}/${case}.txt --max-sites 7
      --lower-bound 7)
  set_tests_properties(solve.${case} PROPERTIES TIMEOUT 20 LABELS synth)
endforeach()

# the check itself: one site under the goal, and a report it cannot read
add_test(NAME solve.past_goal
  COMMAND ${Python3_EXECUTABLE} -B ${scripts}/solve.py
    --synth $<TARGET_FILE:onset-synth> --root ${onset_root}
    --rules ${rule_decks}/sg13g2_tech_default.json --deck ${rule_decks}/sg13g2_maximal.drc
    --scratch ${scratch}/solve.past_goal --cell tests/cases/nand2.layout.toml --max-sites 4)
add_test(NAME solve.unparsed
  COMMAND ${Python3_EXECUTABLE} -B ${scripts}/solve.py
    --synth /bin/echo --root ${onset_root}
    --rules ${rule_decks}/sg13g2_tech_default.json --deck ${rule_decks}/sg13g2_maximal.drc
    --scratch ${scratch}/solve.unparsed --cell tests/cases/nand2.layout.toml --max-sites 5)
set_tests_properties(solve.past_goal PROPERTIES TIMEOUT 300 LABELS synth
  PASS_REGULAR_EXPRESSION "FAIL: nand2 is 5 sites wide, more than 4")
set_tests_properties(solve.unparsed PROPERTIES TIMEOUT 300 LABELS synth
  PASS_REGULAR_EXPRESSION "FAIL: unparsed report")

# Listed misses: they run on every build and print their result, but do not
# gate it (tests/misses gives the reason of each).
synth_test(solve.aoi22 ${Python3_EXECUTABLE} solve.py
  --cell tests/cases/aoi22.layout.toml --max-sites 8)
set_tests_properties(solve.aoi22 PROPERTIES LABELS "synth;miss")

# The structures of the cells to come, each from its lower bound within the
# units of its layout source: a register rail, a register bit, TH44 and TH23.
# reg_two_rails is a register bit of parallel stacks with its order given.
foreach(case IN ITEMS reg_rail reg_bit th44_case th23_case reg_two_rails)
  synth_test(solve.${case} ${Python3_EXECUTABLE} solve.py
    --cell tests/cases/${case}.layout.toml --max-sites 64 --least)
  set_tests_properties(solve.${case} PROPERTIES LABELS "synth;miss" TIMEOUT 900)
endforeach()

# ---- Goals of the gates ------------------------------------------------------

# make solves each gate once (cell-CELL) and keeps its report line, so these
# tests read the reports rather than solve the gates a second time.
function(report_test name pattern)
  add_test(NAME ${name} COMMAND ${Python3_EXECUTABLE} -B ${scripts}/solve.py ${ARGN})
  set_tests_properties(${name} PROPERTIES TIMEOUT 20 LABELS synth)
  if(pattern)
    set_tests_properties(${name} PROPERTIES PASS_REGULAR_EXPRESSION "${pattern}")
  endif()
endfunction()

# Every gate is searched from its lower bound, so each width below its own is
# proven unsat for its layout source (--least). hvth12_x1 and hvthxor_x1 are
# held to their units per solve as well.
report_test(goal.hvth12_x1 "" --report ${reports}/hvth12_x1.txt --max-sites 17 --least --max-rlimit 40000000)
report_test(goal.hvth22_x1 "" --report ${reports}/hvth22_x1.txt --max-sites 18 --least)
report_test(goal.hvthxor_x1 "" --report ${reports}/hvthxor_x1.txt --max-sites 32 --least --max-rlimit 60000000)

add_test(NAME goal.gates_rlimit
  COMMAND ${Python3_EXECUTABLE} -B ${onset_root}/synth/budget.py --limit 212000000
    ${reports}/hvth12_x1.txt ${reports}/hvth22_x1.txt ${reports}/hvthxor_x1.txt)
set_tests_properties(goal.gates_rlimit PROPERTIES TIMEOUT 20 LABELS synth)

# hvth22_x1 at its moonshot width of 13 sites within 60 million units
report_test(moonshot.hvth22_x1 "" --report ${reports}/hvth22_x1.txt --max-sites 13 --least --max-rlimit 60000000)

# listed misses (tests/misses): hvth22_x1 within its units per solve, and the
# other gates at their moonshot widths within 60 million units
report_test(goal_units.hvth22_x1 "" --report ${reports}/hvth22_x1.txt --max-sites 18 --max-rlimit 20000000)
set_tests_properties(goal_units.hvth22_x1 PROPERTIES LABELS "synth;miss")
foreach(entry IN ITEMS hvth12_x1:15 hvthxor_x1:21)
  string(REPLACE ":" ";" entry ${entry})
  list(GET entry 0 cell)
  list(GET entry 1 goal)
  report_test(moonshot.${cell} "" --report ${reports}/${cell}.txt --max-sites ${goal} --max-rlimit 60000000)
  set_tests_properties(moonshot.${cell} PROPERTIES LABELS "synth;miss")
endforeach()

# the check itself: a report at both limits, one site and one unit past them,
# and a report that is missing or garbled
set(report_cases ${onset_root}/tests/cases/reports)
report_test(solve.report_at_limits "" --report ${report_cases}/hvth12_x1.txt --max-sites 17 --max-rlimit 2337009)
report_test(solve.report_past_goal "FAIL: hvth12_x1 is 17 sites wide, more than 16"
  --report ${report_cases}/hvth12_x1.txt --max-sites 16 --max-rlimit 2337009)
report_test(solve.report_past_rlimit "FAIL: hvth12_x1 used 2337009 rlimit units, more than 2337008"
  --report ${report_cases}/hvth12_x1.txt --max-sites 17 --max-rlimit 2337008)
report_test(solve.report_missing "FAIL: cannot read report .*absent.txt"
  --report ${report_cases}/absent.txt --max-sites 17)
report_test(solve.report_garbled "FAIL: unparsed report"
  --report ${report_cases}/garbled.txt --max-sites 17)
report_test(solve.report_least "proven least: 15 to 16 sites unsat"
  --report ${report_cases}/hvth12_x1_least.txt --max-sites 17 --least)
report_test(solve.report_not_least "FAIL: hvth12_x1 started above its lower bound of 15 sites"
  --report ${report_cases}/hvth12_x1.txt --max-sites 17 --least)

# ---- rlimit of all solves ----------------------------------------------------

# onset-synth's own log lines: a report, and the units a failed run spent,
# which pass its budget of 1000
synth_test(solve_log.hvinv_x1 ${Python3_EXECUTABLE} solve_log.py --cell ${inverter} --rlimit 1000)

# budget_test(NAME PATTERN ARGS...): a run of budget.py that must print PATTERN
# and no FAIL line, or the FAIL line PATTERN
function(budget_test name pattern)
  add_test(NAME budget.${name} COMMAND ${Python3_EXECUTABLE} -B ${onset_root}/synth/budget.py ${ARGN})
  set_tests_properties(budget.${name} PROPERTIES TIMEOUT 20 LABELS synth PASS_REGULAR_EXPRESSION "${pattern}")
  if(NOT pattern MATCHES "^FAIL")
    set_tests_properties(budget.${name} PROPERTIES FAIL_REGULAR_EXPRESSION "FAIL:|Traceback")
  endif()
endfunction()

# the sum of at_limit.txt is exactly 800 million, and past_limit.txt one more
set(budget_cases ${onset_root}/tests/cases/budget)
budget_test(at_limit "total +800000000  of the limit 800000000, in 5 solves"
  --limit 800000000 ${budget_cases}/at_limit.txt)
budget_test(past_limit "FAIL: 800000001 rlimit units in all, over the limit of 800000000"
  --limit 800000000 ${budget_cases}/past_limit.txt)
budget_test(failed_counts_spent "total +20833045  of the limit 20833045, in 2 solves"
  --limit 20833045 ${budget_cases}/failed.txt)
budget_test(unfinished "aoi22 +20000000  budget of a run that did not finish"
  --limit 30000000 ${budget_cases}/unfinished.txt)
# one of two runs unfinished counts the larger budget, in either order
foreach(order IN ITEMS small_first large_first)
  budget_test(unfinished_${order} "total +350  of the limit 350, in 2 solves"
    --limit 350 ${budget_cases}/unfinished_${order}.txt)
endforeach()
budget_test(missing "FAIL: cannot read .*absent.txt: No such file"
  --limit 800000000 ${budget_cases}/at_limit.txt ${budget_cases}/absent.txt)
budget_test(empty "FAIL: .*empty.txt is empty"
  --limit 800000000 ${budget_cases}/empty.txt)
budget_test(garbled "FAIL: .*garbled.txt line 2 does not parse"
  --limit 800000000 ${budget_cases}/garbled.txt)
budget_test(expected_absent "FAIL: no line for nand2"
  --limit 800000000 --expect hvinv_x1 --expect nand2 ${budget_cases}/at_limit.txt)

# ---- One diffusion -----------------------------------------------------------

# Z of nand2_one_z and of hvth12_x1 is held to one diffusion per row, where
# the plain nand2 puts it at both ends of its PMOS row; the read-back counts
# the net's diffusions in the GDS, apart from the solver's model. The given
# NAND2 order shares Z only where its tie in the turns goes Z's way.
foreach(entry IN ITEMS build/cases/gds/nand2_one_z.gds build/gds/hvth12_x1.gds)
  get_filename_component(case ${entry} NAME_WE)
  synth_test(one_diffusion.${case} ${klayout_python} diffusions.py --gds ${entry} --net Z --most 1)
endforeach()
synth_test(one_diffusion.nand2_given_one_z ${klayout_python} diffusions.py
  --cell tests/cases/nand2_given_one_z.layout.toml --net Z --most 1)
synth_test(bad_input.one_diffusion_three ${Python3_EXECUTABLE} check_failure.py
  --cell tests/cases/one_diffusion_three.layout.toml
  --expect "routing.one_diffusion holds Z to one diffusion, but 3 pmos terminals lie on Z")

# the read-back itself: the plain nand2 at one diffusion and at two, a net
# with no label and a missing GDS
function(diffusions_case name pattern)
  synth_test(diffusions.${name} ${klayout_python} diffusions.py ${ARGN})
  set_tests_properties(diffusions.${name} PROPERTIES PASS_REGULAR_EXPRESSION "${pattern}")
endfunction()
diffusions_case(split "FAIL: Z lies in 2 pmos diffusions, more than 1"
  --gds build/cases/gds/nand2.gds --net Z --most 1)
diffusions_case(split_allowed "nand2: Z lies in 2 pmos diffusions"
  --gds build/cases/gds/nand2.gds --net Z --most 2)
diffusions_case(no_label "FAIL: nand2_one_z has no net labelled Q"
  --gds build/cases/gds/nand2_one_z.gds --net Q --most 1)
diffusions_case(no_gds "FAIL: no GDS at .*absent.gds"
  --gds build/cases/gds/absent.gds --net Z --most 1)

# ---- Gate and contact spacings -----------------------------------------------

# Along each diffusion of the GDS an uncontacted gap is exactly Gat.b1
# (0.25 um) and a contact lies exactly Cnt.f (0.11 um) from the gate on its
# left, or Gat.d + Cnt.c (0.14 um) beside a step in a wider diffusion. Neither
# value is a whole number of sites or tracks. With Gat.b1 set one grid step
# past the kit's value in a copy of the rule file, the gap follows it.
synth_test(rule_gaps.and3 ${klayout_python} rule_gaps.py
  --gds build/cases/gds/and3.gds --uncontacted 0.25 --contact 0.11)
synth_test(rule_gaps.hvth22_x1 ${klayout_python} rule_gaps.py
  --gds build/gds/hvth22_x1.gds --contact 0.11 --step 0.14)
synth_test(rule_gaps.th12_probe ${klayout_python} rule_gaps.py
  --gds build/cases/gds/th12_probe.gds --uncontacted 0.25 --contact 0.11 --step 0.14)
synth_test(rule_gaps.gat_b1_past ${klayout_python} rule_gaps.py
  --cell tests/cases/and3.layout.toml --set-rule Gat_b1=0.255 --uncontacted 0.255 --contact 0.11)

# the check itself, on diffusions that make_cases.py draws into each test's
# scratch folder: exact spacings, one grid step past each, a step and none
set(rule_gaps_cases --generate tests/cases/rule_gaps/make_cases.py)
function(rule_gaps_case name pattern)
  synth_test(rule_gaps.${name} ${klayout_python} rule_gaps.py ${ARGN})
  set_tests_properties(rule_gaps.${name} PROPERTIES PASS_REGULAR_EXPRESSION "${pattern}")
endfunction()
synth_test(rule_gaps.exact ${klayout_python} rule_gaps.py ${rule_gaps_cases}
  --gds ${scratch}/rule_gaps.exact/exact.gds --uncontacted 0.25 --contact 0.11)
synth_test(rule_gaps.step ${klayout_python} rule_gaps.py ${rule_gaps_cases}
  --gds ${scratch}/rule_gaps.step/step.gds --uncontacted 0.25 --contact 0.11 --step 0.14)
rule_gaps_case(gap_past "FAIL: gap_past: uncontacted gap of 0.255 um at 0.790, 0.000 um, expected 0.250 um"
  ${rule_gaps_cases} --gds ${scratch}/rule_gaps.gap_past/gap_past.gds --uncontacted 0.25 --contact 0.11)
rule_gaps_case(contact_past
  "FAIL: contact_past: contact at 2.435, 0.220 um lies 0.115 um from the gate on its left, expected 0.110 um"
  ${rule_gaps_cases} --gds ${scratch}/rule_gaps.contact_past/contact_past.gds --uncontacted 0.25 --contact 0.11)
rule_gaps_case(no_step
  "FAIL: no_step: contact at 2.460, 0.220 um lies 0.140 um from the gate on its left, with no diffusion step"
  ${rule_gaps_cases} --gds ${scratch}/rule_gaps.no_step/no_step.gds --uncontacted 0.25 --contact 0.11 --step 0.14)
rule_gaps_case(lone_gate "FAIL: lone_gate has no uncontacted gap between two gates to check"
  ${rule_gaps_cases} --gds ${scratch}/rule_gaps.lone_gate/lone_gate.gds --uncontacted 0.25 --contact 0.11)
rule_gaps_case(garbled "FAIL: cannot read .*garbled.gds: Stream has unknown format"
  ${rule_gaps_cases} --gds ${scratch}/rule_gaps.garbled/garbled.gds --contact 0.11)
rule_gaps_case(no_gds "FAIL: no GDS at .*absent.gds"
  --gds build/cases/gds/absent.gds --contact 0.11)
rule_gaps_case(both_sources "FAIL: give one of --cell and --gds"
  --cell tests/cases/nand3.layout.toml --gds build/cases/gds/nand3.gds --contact 0.11)
rule_gaps_case(gat_b1_kit_value "FAIL: and3: uncontacted gap of 0.255 um at .*, expected 0.250 um"
  --cell tests/cases/and3.layout.toml --set-rule Gat_b1=0.255 --uncontacted 0.25 --contact 0.11)

# ---- Site side ---------------------------------------------------------------

# Two NAND3 orders, the mirror of each other, put Z's NMOS contacts on either
# side of a site centre at the same width; make cases-signoff runs the kit's
# DRC and LVS on both.
synth_test(site_side.site_left ${klayout_python} site_side.py
  --gds build/cases/gds/site_left.gds --net Z --row n --side left)
synth_test(site_side.site_right ${klayout_python} site_side.py
  --gds build/cases/gds/site_right.gds --net Z --row n --side right)

# the check itself: each case on the wrong side, a net with no contacts in
# the row and a missing GDS
function(site_side_case name pattern)
  synth_test(site_side.${name} ${klayout_python} site_side.py ${ARGN})
  set_tests_properties(site_side.${name} PROPERTIES PASS_REGULAR_EXPRESSION "${pattern}")
endfunction()
site_side_case(left_as_right "FAIL: Z column lies left of its site centre, not right"
  --gds build/cases/gds/site_left.gds --net Z --row n --side right)
site_side_case(right_as_left "FAIL: Z column lies right of its site centre, not left"
  --gds build/cases/gds/site_right.gds --net Z --row n --side left)
site_side_case(no_column "FAIL: net A of site_left has no diffusion contact in the nmos row"
  --gds build/cases/gds/site_left.gds --net A --row n --side left)
site_side_case(no_gds "FAIL: no GDS at .*absent.gds"
  --gds build/cases/gds/absent.gds --net Z --row n --side left)

# ---- Symmetry rules ------------------------------------------------------------

# The mirror and finger rules of a free placement remove layouts, never a
# width: the TH12 structure, two probes and two inverters whose first NMOS
# and first PMOS lie on different gates reach the same width without them.
foreach(case IN ITEMS th12_probe th22_probe folded_inverter two_inverters)
  synth_test(symmetry.${case} ${Python3_EXECUTABLE} symmetry.py --cell tests/cases/${case}.layout.toml)
endforeach()

# The stage partitions put the fingers of one stage in adjacent slots; the
# two-stage cases reach the same width without them.
foreach(case IN ITEMS th12_probe th22_probe two_inverters and3 buffer)
  synth_test(partitions.${case} ${Python3_EXECUTABLE} symmetry.py --cell tests/cases/${case}.layout.toml
    --prune partitions)
endforeach()

# the comparison itself: a stand-in solver whose width changes with the rules,
# and one whose report cannot be read
function(symmetry_case name program pattern)
  add_test(NAME symmetry.${name}
    COMMAND ${Python3_EXECUTABLE} -B ${scripts}/symmetry.py --synth ${program} --root ${onset_root}
      --rules ${rule_decks}/sg13g2_tech_default.json --deck ${rule_decks}/sg13g2_maximal.drc
      --scratch ${scratch}/symmetry.${name} --cell tests/cases/nand2.layout.toml)
  set_tests_properties(symmetry.${name} PROPERTIES TIMEOUT 20 LABELS synth PASS_REGULAR_EXPRESSION "${pattern}")
endfunction()
symmetry_case(differs ${onset_root}/tests/cases/symmetry_differs.sh
  "FAIL: 9 sites with the symmetry rules, 8 without")
symmetry_case(unparsed /bin/echo "FAIL: unparsed report of the run with the symmetry rules")
add_test(NAME partitions.differs
  COMMAND ${Python3_EXECUTABLE} -B ${scripts}/symmetry.py --synth ${onset_root}/tests/cases/symmetry_differs.sh
    --root ${onset_root} --rules ${rule_decks}/sg13g2_tech_default.json --deck ${rule_decks}/sg13g2_maximal.drc
    --scratch ${scratch}/partitions.differs --cell tests/cases/nand2.layout.toml --prune partitions)
set_tests_properties(partitions.differs PROPERTIES TIMEOUT 20 LABELS synth
  PASS_REGULAR_EXPRESSION "FAIL: 9 sites with the stage partitions, 8 without")

# ---- Folded stacks -----------------------------------------------------------

# hvth22_x1 draws each device of its two series stacks as two fingers with a
# strapped inner node; the CDL holds one device each. signoff extract matches
# the layout to the CDL, and its flat netlist shows the fingers.
find_program(SIGNOFF signoff REQUIRED)
add_test(NAME lvs_merge.hvth22_x1
  COMMAND ${Python3_EXECUTABLE} -B ${scripts}/lvs_merge.py --root ${onset_root} --config signoff/onset.toml
    --cell hvth22_x1 --device A:n1:VSS:2:1.7 --device B:X:n1:2:1.7 --device S:p1:VDD:2:3.4
    --device X:Z:p1:2:3.4)
# signoff extract keeps one run folder per cell, so these tests take turns
set_tests_properties(lvs_merge.hvth22_x1 PROPERTIES TIMEOUT 300 LABELS synth RESOURCE_LOCK signoff_extract)

# the check itself: a finger count and a width just past the 1% it allows,
# a width just inside it, a garbled device and a cell with no layout
function(lvs_merge_case name pattern)
  add_test(NAME lvs_merge.${name}
    COMMAND ${Python3_EXECUTABLE} -B ${scripts}/lvs_merge.py --root ${onset_root} --config signoff/onset.toml
      ${ARGN})
  set_tests_properties(lvs_merge.${name} PROPERTIES TIMEOUT 300 LABELS synth PASS_REGULAR_EXPRESSION "${pattern}"
    RESOURCE_LOCK signoff_extract)
endfunction()
lvs_merge_case(wrong_count "FAIL: A between n1 and VSS has 2 fingers in the extraction, not 3"
  --cell hvth22_x1 --device A:n1:VSS:3:1.7)
lvs_merge_case(width_past "FAIL: A between n1 and VSS sums to 1.700 um, not 1.720 um"
  --cell hvth22_x1 --device A:n1:VSS:2:1.72)
lvs_merge_case(width_inside "hvth22_x1: A between n1 and VSS, 2 fingers summing to 1.700 um"
  --cell hvth22_x1 --device A:n1:VSS:2:1.715)
lvs_merge_case(garbled "FAIL: device A:n1 is not GATE:DRAIN:SOURCE:FINGERS:WIDTH_UM"
  --cell hvth22_x1 --device A:n1)
lvs_merge_case(no_cell "FAIL: signoff extract did not match nocell to its CDL"
  --cell nocell --device A:n1:VSS:2:1.7)

# ---- Antenna areas -------------------------------------------------------------

# Each pin's ANTENNAGATEAREA equals the W x L of the CDL's gates on its net,
# and its ANTENNADIFFAREA the AD and AS of signoff extract's netlist.
# hvinv_x1 by hand: A holds 1.0 x 0.45 + 2.0 x 0.40 = 1.25 um2 of gate. Z
# holds the PMOS drain, 2.0 um wide and 0.34 um long (Cnt.c 0.07 + Cnt.a 0.16
# + Cnt.f 0.11), and the NMOS drain, 1.0 um wide and 0.34 um long in the same
# way, because every contacted end lies exactly Cnt.c past its contact and
# every end contact exactly Cnt.f from its gate: 0.68 + 0.34 = 1.02 um2.
set(antenna_cells hvinv_x1 hvth12_x1 hvth22_x1 hvthxor_x1 hvtie)
function(antenna_test name pattern)
  add_test(NAME antenna.${name} COMMAND ${Python3_EXECUTABLE} -B ${scripts}/antenna.py --root ${onset_root} ${ARGN})
  # lvs_merge reruns signoff extract, which rewrites the netlists read here
  set_tests_properties(antenna.${name} PROPERTIES TIMEOUT 20 LABELS synth PASS_REGULAR_EXPRESSION "${pattern}"
    RESOURCE_LOCK signoff_extract)
  if(NOT pattern MATCHES "^FAIL")
    set_tests_properties(antenna.${name} PROPERTIES FAIL_REGULAR_EXPRESSION "FAIL:|Traceback")
  endif()
endfunction()
antenna_test(cells "PASS: antenna areas of 5 cells" --cells ${antenna_cells})
antenna_test(hand_hvinv_x1 "Z: gate 0.0000 and diffusion 1.0200 um2 equal the hand figures"
  --cells hvinv_x1 --expect A:1.25:0 --expect Z:0:1.02)

# the check itself, on hvinv_x1 LEF cases against its CDL and extraction
set(antenna_cases tests/cases/antenna)
antenna_test(gate_inside "PASS" --cells hvinv_x1 --lef-dir ${antenna_cases}/gate_inside)
antenna_test(gate_past "FAIL: hvinv_x1 A: ANTENNAGATEAREA 1.250001 um2, the CDL's gates sum to 1.250000"
  --cells hvinv_x1 --lef-dir ${antenna_cases}/gate_past)
antenna_test(diffusion_inside "PASS" --cells hvinv_x1 --lef-dir ${antenna_cases}/diffusion_inside)
antenna_test(diffusion_past "FAIL: hvinv_x1 Z: ANTENNADIFFAREA 1.025200 um2"
  --cells hvinv_x1 --lef-dir ${antenna_cases}/diffusion_past)
antenna_test(diffusion_under "FAIL: hvinv_x1 Z: ANTENNADIFFAREA 1.014800 um2"
  --cells hvinv_x1 --lef-dir ${antenna_cases}/diffusion_under)
antenna_test(no_gate "FAIL: hvinv_x1 input A has no ANTENNAGATEAREA"
  --cells hvinv_x1 --lef-dir ${antenna_cases}/no_gate)
antenna_test(no_diffusion "FAIL: hvinv_x1 output Z has no ANTENNADIFFAREA"
  --cells hvinv_x1 --lef-dir ${antenna_cases}/no_diffusion)
antenna_test(garbled "FAIL: .*line 14: ANTENNADIFFAREA does not parse"
  --cells hvinv_x1 --lef-dir ${antenna_cases}/garbled)
antenna_test(rail "FAIL: hvinv_x1 VDD is a rail and carries antenna areas"
  --cells hvinv_x1 --lef-dir ${antenna_cases}/rail)
antenna_test(hand_past "FAIL: hvinv_x1 A: gate area 1.250000 um2, the hand figure is 1.250100"
  --cells hvinv_x1 --expect A:1.2501:0)
antenna_test(no_lef "FAIL: cannot read .*absent/hvinv_x1.lef"
  --cells hvinv_x1 --lef-dir ${antenna_cases}/absent)
antenna_test(no_extraction "FAIL: cannot read .*absent/hvinv_x1.spice"
  --cells hvinv_x1 --extracted-dir ${antenna_cases}/absent)

# The same areas measured in the drawn GDS, apart from the CDL that
# onset-synth reads: the gates are Activ and GatPoly, the diffusion Activ
# less GatPoly, on the net of each pin's Metal1 label.
function(antenna_gds_test name pattern)
  add_test(NAME antenna.${name}
    COMMAND ${klayout_python} -B ${scripts}/antenna_gds.py --root ${onset_root} ${ARGN})
  set_tests_properties(antenna.${name} PROPERTIES TIMEOUT 20 LABELS synth PASS_REGULAR_EXPRESSION "${pattern}")
  if(NOT pattern MATCHES "^FAIL")
    set_tests_properties(antenna.${name} PROPERTIES FAIL_REGULAR_EXPRESSION "FAIL:|Traceback")
  endif()
endfunction()
antenna_gds_test(gds_cells "PASS: antenna areas of 5 cells against the GDS" --cells ${antenna_cells})

# a LEF and CDL that agree, with 2e-6 um2 of gate more than is drawn
antenna_test(cdl_agrees "PASS: antenna areas of 1 cells"
  --cells hvinv_x1 --lef-dir ${antenna_cases}/cdl_agrees --cdl-dir ${antenna_cases}/cdl_agrees)
antenna_gds_test(gds_cdl_agrees
  "FAIL: hvinv_x1 A: ANTENNAGATEAREA 1.2500020 um2, the GDS's gates on its net 1.2500000"
  --cells hvinv_x1 --lef-dir ${antenna_cases}/cdl_agrees)

# the GDS check itself, on the LEF cases above and on a broken GDS
antenna_gds_test(gds_gate_inside "PASS" --cells hvinv_x1 --lef-dir ${antenna_cases}/gate_inside)
antenna_gds_test(gds_gate_past "FAIL: hvinv_x1 A: ANTENNAGATEAREA 1.2500011 um2"
  --cells hvinv_x1 --lef-dir ${antenna_cases}/gate_past)
antenna_gds_test(gds_diffusion_inside "PASS" --cells hvinv_x1 --lef-dir ${antenna_cases}/diffusion_inside)
antenna_gds_test(gds_diffusion_past
  "FAIL: hvinv_x1 Z: ANTENNADIFFAREA 1.025200 um2, the GDS's diffusion on its net 1.020000"
  --cells hvinv_x1 --lef-dir ${antenna_cases}/diffusion_past)
antenna_gds_test(gds_diffusion_under "FAIL: hvinv_x1 Z: ANTENNADIFFAREA 1.014800 um2"
  --cells hvinv_x1 --lef-dir ${antenna_cases}/diffusion_under)
antenna_gds_test(gds_no_gate "FAIL: hvinv_x1 input A has no ANTENNAGATEAREA"
  --cells hvinv_x1 --lef-dir ${antenna_cases}/no_gate)
antenna_gds_test(gds_unlabelled "FAIL: hvinv_x1 IN: no label IN on Metal1"
  --cells hvinv_x1 --lef-dir ${antenna_cases}/unlabelled)
antenna_gds_test(gds_unpinned "FAIL: hvinv_x1: the GDS labels A, which the LEF has no pin for"
  --cells hvinv_x1 --lef-dir ${antenna_cases}/unpinned)
# written here, because the tree ignores every .gds
file(WRITE ${scratch}/garbled_gds/hvinv_x1.gds "text in place of a GDS stream\n")
antenna_gds_test(gds_garbled "FAIL: cannot read .*garbled_gds/hvinv_x1.gds: Stream has unknown format"
  --cells hvinv_x1 --gds-dir ${scratch}/garbled_gds)
antenna_gds_test(gds_no_gds "FAIL: cannot read .*absent/hvinv_x1.gds: no such file"
  --cells hvinv_x1 --gds-dir ${antenna_cases}/absent)

# ---- Site and tracks in OpenROAD ---------------------------------------------

find_program(OPENROAD openroad REQUIRED)
add_test(NAME openroad_site
  COMMAND ${CMAKE_COMMAND} -E env ONSET_ROOT=${onset_root} ONSET_SCRATCH=${scratch}/openroad_site
    PDK_ROOT=${PDK_ROOT} ${OPENROAD} -no_init -no_splash -exit ${scripts}/openroad_site.tcl)
set_tests_properties(openroad_site PROPERTIES TIMEOUT 60 LABELS synth
  PASS_REGULAR_EXPRESSION "PASS: 2 rows" FAIL_REGULAR_EXPRESSION "FAIL:|ERROR")

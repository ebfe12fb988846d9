# ------------------------------------------------------------------------------
# tests.cmake   ctest registration of the onset-synth tests
# ------------------------------------------------------------------------------

find_package(Python3 REQUIRED COMPONENTS Interpreter)

set(KLAYOUT_PYTHON     "$ENV{PYTHON_EXE}" CACHE FILEPATH "Python with the klayout module")
set(PDK_ROOT           "$ENV{PDK_ROOT}"   CACHE PATH     "Folder holding ihp-sg13g2")
set(Z3_OTHER_WHEEL_DIR ""                 CACHE PATH     "z3 folder of a second z3-solver wheel")

set(klayout_python "${KLAYOUT_PYTHON}")
if(NOT klayout_python)
  set(klayout_python "${Python3_EXECUTABLE}")
endif()

cmake_path(GET PROJECT_SOURCE_DIR PARENT_PATH onset_root)
set(rule_decks   "${PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks")
set(scripts      "${CMAKE_CURRENT_LIST_DIR}")
set(scratch      "${CMAKE_CURRENT_BINARY_DIR}/scratch")

set(tap_layers   "1/0,6/0,8/0,8/2,8/25,14/0,16/0,31/0,44/0,189/4")
set(logic_layers "1/0,5/0,6/0,8/0,8/2,8/25,14/0,16/0,31/0,44/0,189/4")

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
synth_test(determinism.hvth12_x1 ${Python3_EXECUTABLE} determinism.py --cell hvth12_x1)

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
# (doc/synthesiser.rst), and at most 9 sites for the TH12 probe.
foreach(entry IN ITEMS nand2:5 nand2_uneven:5 nor2:5 buffer:5 and3:8 th12_probe:9 th22_probe:8 folded_inverter:5
                    nand2_given_ab:5 nand2_given_ba:5)
  string(REPLACE ":" ";" entry ${entry})
  list(GET entry 0 case)
  list(GET entry 1 goal)
  synth_test(solve.${case} ${Python3_EXECUTABLE} solve.py
    --cell tests/cases/${case}.layout.toml --max-sites ${goal})
endforeach()

# NAND3 is bound by its PMOS row (7 sites, against 6 for the NMOS row) and
# NOR3 by its NMOS row, so the bound must take the wider row in both orders.
synth_test(solve.nand3 ${Python3_EXECUTABLE} solve.py
  --cell tests/cases/nand3.layout.toml --max-sites 7 --lower-bound 7)
synth_test(solve.nor3 ${Python3_EXECUTABLE} solve.py
  --cell tests/cases/nor3.layout.toml --max-sites 7 --lower-bound 7)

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

# ---- Site and tracks in OpenROAD ---------------------------------------------

find_program(OPENROAD openroad REQUIRED)
add_test(NAME openroad_site
  COMMAND ${CMAKE_COMMAND} -E env ONSET_ROOT=${onset_root} ONSET_SCRATCH=${scratch}/openroad_site
    PDK_ROOT=${PDK_ROOT} ${OPENROAD} -no_init -no_splash -exit ${scripts}/openroad_site.tcl)
set_tests_properties(openroad_site PROPERTIES TIMEOUT 60 LABELS synth
  PASS_REGULAR_EXPRESSION "PASS: 2 rows" FAIL_REGULAR_EXPRESSION "FAIL:|ERROR")

# The path bench of tsz_hskeep_1, run outside signoff against the rows of signoff/tarsize.toml
set(hskeep_cases ${CMAKE_CURRENT_LIST_DIR}/cases/hskeep_path)
set(hskeep_liberty ${hskeep_cases}/tarsize_tt_0698224.lib)
set(hskeep_standin ${hskeep_cases}/keeper_0p13_standin.spice)
set(hskeep_runs ${bench_runs}/hskeep_path)
set(hskeep_record ${hskeep_runs}/keeper_0p13/bench.out)
set(hskeep_0p44_record ${hskeep_runs}/keeper_0p44_ss/bench.out)
set(check_hskeep "${python}" ${benches}/check_hskeep_path.py)

# The cell and Liberty of commit 0698224 run once through the whole grid, and the tests after it
# read that run's output. A run that fails leaves no record, and ctest then runs none of them.
add_test(NAME hskeep_path/keeper_0p13_run
         COMMAND ${check_hskeep} run --netlist ${hskeep_standin} --liberty ${hskeep_liberty}
                 --folder ${hskeep_runs}/keeper_0p13)
add_test(NAME hskeep_path/keeper_0p13_misses_both_rows
         COMMAND ${check_hskeep} rows --record ${hskeep_record} --rows-fail hskeep_path_named hskeep_path_worst)
add_test(NAME hskeep_path/named_against_deck
         COMMAND ${check_hskeep} deck --record ${hskeep_record} --deck ${hskeep_cases}/named_tt.sp
                 --folder ${hskeep_runs}/named_deck)
add_test(NAME hskeep_path/named_against_tables
         COMMAND ${check_hskeep} nldm --record ${hskeep_record} --liberty ${hskeep_liberty}
                 --kit-liberty sg13g2_stdcell_typ_1p20V_25C.lib)
set_tests_properties(hskeep_path/keeper_0p13_run PROPERTIES FIXTURES_SETUP hskeep_keeper_0p13)
set_tests_properties(
  hskeep_path/keeper_0p13_misses_both_rows hskeep_path/named_against_deck hskeep_path/named_against_tables
  PROPERTIES FIXTURES_REQUIRED hskeep_keeper_0p13)

# The keeper at L = 0.44 um of commit fa95937 at ss, where the kit's four-input NAND with its
# slowest input met more fight than D's stated load covered.
add_test(NAME hskeep_path/keeper_0p44_ss_run
         COMMAND ${check_hskeep} run --netlist ${hskeep_cases}/keeper_0p44_standin.spice
                 --liberty ${hskeep_cases}/tarsize_ss_fa95937.lib --corner ss --folder ${hskeep_runs}/keeper_0p44_ss)
add_test(NAME hskeep_path/keeper_0p44_ss_misses_worst
         COMMAND ${check_hskeep} rows --record ${hskeep_0p44_record} --rows-pass hskeep_path_named
                 --rows-fail hskeep_path_worst --worst nand4_s6_c0_rise)
set_tests_properties(hskeep_path/keeper_0p44_ss_run PROPERTIES FIXTURES_SETUP hskeep_keeper_0p44)
set_tests_properties(hskeep_path/keeper_0p44_ss_misses_worst PROPERTIES FIXTURES_REQUIRED hskeep_keeper_0p44)

# just past each limit, without ngspice
foreach(limit named named_floor slack allowance worst_order)
  add_test(NAME hskeep_path/limit_${limit} COMMAND ${check_hskeep} limit ${limit})
  list(APPEND hskeep_limits hskeep_path/limit_${limit})
endforeach()

# runs that must fail with a message and no figure, each before any simulation
add_test(NAME hskeep_path/corner_without_liberty_fails
         COMMAND ${check_hskeep} run --netlist ${hskeep_standin} --corner sf_cold
                 --fails "corner sf_cold of .*tarsize\\.toml has no Liberty"
                 --folder ${hskeep_runs}/corner_without_liberty)
add_test(NAME hskeep_path/missing_liberty_fails
         COMMAND ${check_hskeep} run --netlist ${hskeep_standin} --liberty ${hskeep_cases}/absent.lib
                 --fails "Liberty .*absent\\.lib does not exist" --folder ${hskeep_runs}/missing_liberty)
add_test(NAME hskeep_path/no_fall_range_fails
         COMMAND ${check_hskeep} run --netlist ${hskeep_standin} --liberty ${hskeep_liberty}
                 --drop fall_capacitance_range
                 --fails "pin D of tsz_hskeep_1 has no fall_capacitance_range" --folder ${hskeep_runs}/no_fall_range)
add_test(NAME hskeep_path/no_max_transition_fails
         COMMAND ${check_hskeep} run --netlist ${hskeep_standin} --liberty ${hskeep_liberty} --drop max_transition
                 --fails "pin D of tsz_hskeep_1 has no max_transition" --folder ${hskeep_runs}/no_max_transition)
add_test(NAME hskeep_path/no_subckt_fails
         COMMAND ${check_hskeep} run --netlist ${hskeep_cases}/other_cell.spice --liberty ${hskeep_liberty}
                 --fails "netlist .*other_cell\\.spice holds no \\.subckt tsz_hskeep_1"
                 --folder ${hskeep_runs}/no_subckt)
add_test(NAME hskeep_path/missing_netlist_fails
         COMMAND ${check_hskeep} run --netlist ${hskeep_cases}/absent.spice --liberty ${hskeep_liberty}
                 --fails "netlist .*absent\\.spice does not exist" --folder ${hskeep_runs}/missing_netlist)
add_test(NAME hskeep_path/no_kit_liberty_fails
         COMMAND ${check_hskeep} run --netlist ${hskeep_standin} --liberty ${hskeep_liberty} --corner sf_hot
                 --fails "the kit has no Liberty for corner sf_hot" --folder ${hskeep_runs}/no_kit_liberty)
add_test(NAME hskeep_path/unparsed_sta_fails
         COMMAND ${check_hskeep} run --netlist ${hskeep_standin} --liberty ${hskeep_liberty}
                 --sta-first ${hskeep_cases}/garbled_sta
                 --fails "OpenSTA, case named: the arrival '0\\.38z59' is not a number"
                 --folder ${hskeep_runs}/unparsed_sta)
add_test(NAME hskeep_path/nokit_fails
         COMMAND ${check_hskeep} run --netlist ${hskeep_standin} --liberty ${hskeep_liberty} --kit nokit
                 --fails "kit Liberty .*/nokit/libs\\.ref/.*/sg13g2_stdcell_typ_1p20V_25C\\.lib does not exist"
                 --folder ${hskeep_runs}/nokit)

# the grid is three to four CPU minutes
set_tests_properties(hskeep_path/keeper_0p13_run hskeep_path/keeper_0p44_ss_run
                     PROPERTIES TIMEOUT 600 ENVIRONMENT "${python_environment}")
set_tests_properties(
  hskeep_path/keeper_0p13_misses_both_rows hskeep_path/named_against_deck hskeep_path/named_against_tables
  hskeep_path/keeper_0p44_ss_misses_worst
  ${hskeep_limits} hskeep_path/corner_without_liberty_fails hskeep_path/missing_liberty_fails
  hskeep_path/no_fall_range_fails hskeep_path/no_max_transition_fails hskeep_path/no_subckt_fails
  hskeep_path/missing_netlist_fails hskeep_path/no_kit_liberty_fails hskeep_path/unparsed_sta_fails
  hskeep_path/nokit_fails
  PROPERTIES TIMEOUT 60 ENVIRONMENT "${python_environment}")

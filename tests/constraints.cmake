# Setup, hold and CLK low width of tsz_mlfoot4_1, re-simulated from the Liberty at one point of each table
set(constraint_cases ${CMAKE_CURRENT_LIST_DIR}/cases/constraints)
set(constraint_sample ${constraint_cases}/mlfoot4_tt_sample.lib)
# signoff extract's netlist, which make lib leaves in build/extracted; the sample was bisected on it
set(constraint_netlist ${PROJECT_SOURCE_DIR}/build/extracted/tsz_mlfoot4_1.spice)
set(constraint_runs ${bench_runs}/constraints)
set(check_constraints "${python}" ${benches}/check_constraints.py)

# The schematic of the first sizes with a slow A0 complement, written into the run folder. It was built from
# the extracted netlist until the loop re-sized the cell and moved its kill threshold; the fixed
# schematic keeps the cases below at 0.372 and 0.378 ns whatever the loop picks.
set(slow_an0 ${constraint_runs}/slow_an0/slow_an0.spice)
add_test(NAME mlfoot4_constraints_slow_an0_netlist
         COMMAND "${python}" ${benches}/slow_an0.py ${constraint_cases}/mlfoot4_first_sizes.cdl ${slow_an0})
set_tests_properties(mlfoot4_constraints_slow_an0_netlist PROPERTIES FIXTURES_SETUP slow_an0)

# copies with one entry changed, each written into its run folder
add_test(NAME mlfoot4_constraints_setup_short_fails
         COMMAND ${check_constraints} --liberty ${constraint_sample} --netlist ${constraint_netlist} --corner tt
                 --only A0:setup_rising:rise_constraint --change A0:setup_rising:rise_constraint=*0.6
                 --folder ${constraint_runs}/setup_short)
set_tests_properties(mlfoot4_constraints_setup_short_fails PROPERTIES
                     PASS_REGULAR_EXPRESSION "FAIL A0 setup_rising rise_constraint does not work at 0\\.0918 ns")

add_test(NAME mlfoot4_constraints_setup_long_pessimistic
         COMMAND ${check_constraints} --liberty ${constraint_sample} --netlist ${constraint_netlist} --corner tt
                 --only B2:setup_rising:rise_constraint --change B2:setup_rising:rise_constraint=*2
                 --folder ${constraint_runs}/setup_long)
set_tests_properties(mlfoot4_constraints_setup_long_pessimistic PROPERTIES
                     PASS_REGULAR_EXPRESSION "pessimistic table: B2 setup_rising rise_constraint"
                     FAIL_REGULAR_EXPRESSION "FAIL")
add_test(NAME mlfoot4_constraints_setup_long_required_fails
         COMMAND ${check_constraints} --liberty ${constraint_sample} --netlist ${constraint_netlist} --corner tt
                 --only B2:setup_rising:rise_constraint --change B2:setup_rising:rise_constraint=*2 --require-disturbed
                 --folder ${constraint_runs}/setup_long_required)
set_tests_properties(mlfoot4_constraints_setup_long_required_fails PROPERTIES
                     PASS_REGULAR_EXPRESSION "FAIL B2 setup_rising rise_constraint is not disturbed 30% short")

# just past each limit, a few ps short of the bisected value
add_test(NAME mlfoot4_constraints_make_just_short_fails
         COMMAND ${check_constraints} --liberty ${constraint_sample} --netlist ${constraint_netlist} --corner tt
                 --only A0:setup_rising:fall_constraint --change A0:setup_rising:fall_constraint=0.1245
                 --folder ${constraint_runs}/make_just_short)
set_tests_properties(mlfoot4_constraints_make_just_short_fails PROPERTIES
                     PASS_REGULAR_EXPRESSION "FAIL A0 setup_rising fall_constraint does not work at 0\\.1245 ns \\(make 1\\.1[0-9]*x, kill 0\\.0")
# slow_an0.spice kills late, so there the kill side fails while the make side passes
add_test(NAME mlfoot4_constraints_kill_just_short_fails
         COMMAND ${check_constraints} --liberty ${constraint_sample} --netlist ${slow_an0}
                 --corner tt --only A0:setup_rising:rise_constraint --change A0:setup_rising:rise_constraint=0.372
                 --folder ${constraint_runs}/kill_just_short)
set_tests_properties(mlfoot4_constraints_kill_just_short_fails PROPERTIES
                     PASS_REGULAR_EXPRESSION "FAIL A0 setup_rising rise_constraint does not work at 0\\.3720 ns \\(make 0\\.9[0-9]*x, kill 0\\.1")
add_test(NAME mlfoot4_constraints_kill_just_long_works
         COMMAND ${check_constraints} --liberty ${constraint_sample} --netlist ${slow_an0}
                 --corner tt --only A0:setup_rising:rise_constraint --change A0:setup_rising:rise_constraint=0.378
                 --folder ${constraint_runs}/kill_just_long)
set_tests_properties(mlfoot4_constraints_kill_just_long_works PROPERTIES
                     PASS_REGULAR_EXPRESSION "PASS every item works" FAIL_REGULAR_EXPRESSION "FAIL")
add_test(NAME mlfoot4_constraints_hold_just_short_fails
         COMMAND ${check_constraints} --liberty ${constraint_sample} --netlist ${constraint_netlist} --corner tt
                 --only A0:hold_falling:rise_constraint --change A0:hold_falling:rise_constraint=-0.3915
                 --folder ${constraint_runs}/hold_just_short)
set_tests_properties(mlfoot4_constraints_hold_just_short_fails PROPERTIES
                     PASS_REGULAR_EXPRESSION "FAIL A0 hold_falling rise_constraint does not work at -0\\.3915 ns")
# The width holds only if it holds for each one-sided switch to the match. B falling binds at tt,
# between 0.599 and 0.600 ns on the bench's stimulus.
add_test(NAME mlfoot4_constraints_width_just_short_fails
         COMMAND ${check_constraints} --liberty ${constraint_sample} --netlist ${constraint_netlist} --corner tt
                 --only CLK --change CLK:min_pulse_width:fall_constraint=0.596
                 --folder ${constraint_runs}/width_just_short)
set_tests_properties(mlfoot4_constraints_width_just_short_fails PROPERTIES
                     PASS_REGULAR_EXPRESSION "FAIL CLK min_pulse_width fall_constraint does not work at 0\\.5960 ns \\(afall 0\\.0[0-9]* VDD, brise 0\\.0[0-9]* VDD, arise 0\\.0[0-9]* VDD, bfall 0\\.1[0-9]* VDD")
add_test(NAME mlfoot4_constraints_width_just_long_works
         COMMAND ${check_constraints} --liberty ${constraint_sample} --netlist ${constraint_netlist} --corner tt
                 --only CLK --change CLK:min_pulse_width:fall_constraint=0.603 --require-disturbed
                 --folder ${constraint_runs}/width_just_long)
set_tests_properties(mlfoot4_constraints_width_just_long_works PROPERTIES
                     PASS_REGULAR_EXPRESSION "PASS every item works" FAIL_REGULAR_EXPRESSION "FAIL")

# inputs that must fail with a message
add_test(NAME mlfoot4_constraints_missing_liberty_fails
         COMMAND ${check_constraints} --liberty ${constraint_cases}/absent.lib --netlist ${constraint_netlist}
                 --corner tt --folder ${constraint_runs}/missing_liberty)
set_tests_properties(mlfoot4_constraints_missing_liberty_fails PROPERTIES
                     PASS_REGULAR_EXPRESSION "FAIL Liberty .*absent\\.lib does not exist")
add_test(NAME mlfoot4_constraints_cut_liberty_fails
         COMMAND ${check_constraints} --liberty ${constraint_cases}/cut.lib --netlist ${constraint_netlist}
                 --corner tt --folder ${constraint_runs}/cut_liberty)
set_tests_properties(mlfoot4_constraints_cut_liberty_fails PROPERTIES
                     PASS_REGULAR_EXPRESSION "FAIL .*cut\\.lib: expected more, found the end of the file")
add_test(NAME mlfoot4_constraints_garbled_number_fails
         COMMAND ${check_constraints} --liberty ${constraint_cases}/garbled_number.lib --netlist ${constraint_netlist}
                 --corner tt --folder ${constraint_runs}/garbled_number)
set_tests_properties(mlfoot4_constraints_garbled_number_fails PROPERTIES
                     PASS_REGULAR_EXPRESSION "FAIL .*garbled_number\\.lib line [0-9]+: '0\\.15-3' in a table is not a number")
add_test(NAME mlfoot4_constraints_missing_cell_fails
         COMMAND ${check_constraints} --liberty ${constraint_cases}/other_cell.lib --netlist ${constraint_netlist}
                 --corner tt --folder ${constraint_runs}/missing_cell)
set_tests_properties(mlfoot4_constraints_missing_cell_fails PROPERTIES
                     PASS_REGULAR_EXPRESSION "FAIL .*other_cell\\.lib has no cell tsz_mlfoot4_1")
add_test(NAME mlfoot4_constraints_missing_group_fails
         COMMAND ${check_constraints} --liberty ${constraint_cases}/no_hold_b2.lib --netlist ${constraint_netlist}
                 --corner tt --folder ${constraint_runs}/missing_group)
set_tests_properties(mlfoot4_constraints_missing_group_fails PROPERTIES
                     PASS_REGULAR_EXPRESSION "FAIL .*no_hold_b2\\.lib: pin B2 of tsz_mlfoot4_1 has no hold_falling group")
add_test(NAME mlfoot4_constraints_wrong_corner_fails
         COMMAND ${check_constraints} --liberty ${constraint_sample} --netlist ${constraint_netlist}
                 --corner ss --folder ${constraint_runs}/wrong_corner)
set_tests_properties(mlfoot4_constraints_wrong_corner_fails PROPERTIES
                     PASS_REGULAR_EXPRESSION "FAIL .*nom_voltage is 1\\.2, but the corner has 1\\.08 V")
add_test(NAME mlfoot4_constraints_missing_netlist_fails
         COMMAND ${check_constraints} --liberty ${constraint_sample} --netlist ${constraint_cases}/absent.spice
                 --corner tt --folder ${constraint_runs}/missing_netlist)
set_tests_properties(mlfoot4_constraints_missing_netlist_fails PROPERTIES
                     PASS_REGULAR_EXPRESSION "FAIL netlist .*absent\\.spice does not exist")
# a keeper that no single branch overcomes, so MISS never crosses and the settled delay can't be measured
add_test(NAME mlfoot4_constraints_miss_never_rises_fails
         COMMAND ${check_constraints} --liberty ${constraint_sample} --netlist ${mlfoot4_cases}/strong_keeper.cdl
                 --corner tt --only A0:setup_rising --folder ${constraint_runs}/miss_never_rises)
set_tests_properties(mlfoot4_constraints_miss_never_rises_fails PROPERTIES
                     PASS_REGULAR_EXPRESSION "FAIL settled probes: failed measure: a0_setup_rise_make_settled_delay")

set_tests_properties(
  mlfoot4_constraints_setup_short_fails mlfoot4_constraints_setup_long_pessimistic
  mlfoot4_constraints_setup_long_required_fails mlfoot4_constraints_make_just_short_fails
  mlfoot4_constraints_kill_just_short_fails mlfoot4_constraints_kill_just_long_works
  mlfoot4_constraints_hold_just_short_fails mlfoot4_constraints_width_just_short_fails
  mlfoot4_constraints_width_just_long_works
  mlfoot4_constraints_missing_liberty_fails mlfoot4_constraints_cut_liberty_fails
  mlfoot4_constraints_garbled_number_fails mlfoot4_constraints_missing_cell_fails
  mlfoot4_constraints_missing_group_fails mlfoot4_constraints_wrong_corner_fails
  mlfoot4_constraints_missing_netlist_fails mlfoot4_constraints_miss_never_rises_fails
  PROPERTIES TIMEOUT 120 ENVIRONMENT "${python_environment}")

# The characteriser's Liberty on the netlist that signoff extracts: every pin at tt, and A0, B0 and
# CLK at ss and fs_hot, because a whole library takes about 8 minutes on one core
foreach(pin A0 A1 A2 A3 B0 B1 B2 B3 CLK)
  add_test(NAME mlfoot4_constraints_tt_${pin}
           COMMAND ${check_constraints} --liberty ${PROJECT_SOURCE_DIR}/cells/lib/tarsize_tt.lib
                   --netlist ${constraint_netlist} --corner tt --only ${pin} --require-disturbed
                   --folder ${constraint_runs}/tt_${pin})
  set_tests_properties(mlfoot4_constraints_tt_${pin} PROPERTIES TIMEOUT 300 ENVIRONMENT "${python_environment}")
endforeach()
foreach(corner ss fs_hot)
  foreach(pin A0 B0 CLK)
    add_test(NAME mlfoot4_constraints_${corner}_${pin}
             COMMAND ${check_constraints} --liberty ${PROJECT_SOURCE_DIR}/cells/lib/tarsize_${corner}.lib
                     --netlist ${constraint_netlist} --corner ${corner} --only ${pin} --require-disturbed
                     --folder ${constraint_runs}/${corner}_${pin})
    set_tests_properties(mlfoot4_constraints_${corner}_${pin} PROPERTIES TIMEOUT 300 ENVIRONMENT "${python_environment}")
  endforeach()
endforeach()
set_tests_properties(mlfoot4_constraints_kill_just_short_fails mlfoot4_constraints_kill_just_long_works
                     PROPERTIES FIXTURES_REQUIRED slow_an0)

# characteriser: searches, axes, hand values and the slowest state on stand-in cells
add_executable(test_charlib unit/test_charlib.cpp)
target_link_libraries(test_charlib PRIVATE tarsize_core Catch2::Catch2WithMain)
target_compile_definitions(test_charlib PRIVATE TARSIZE_SOURCE_DIR="${PROJECT_SOURCE_DIR}"
                                                TARSIZE_BINARY_DIR="${CMAKE_CURRENT_BINARY_DIR}")
catch_discover_tests(test_charlib TEST_PREFIX "charlib/" PROPERTIES TIMEOUT 300
                     ENVIRONMENT "PDK_ROOT=$ENV{PDK_ROOT}")

# the tool refuses a corner whose process the kit has no models for
add_test(NAME charlib/corner_without_models_fails
         COMMAND tarsize characterise --corner odd --corners ${CMAKE_CURRENT_SOURCE_DIR}/cases/charlib/corners_nomodel.toml
                 --template ${PROJECT_SOURCE_DIR}/tech/template.toml --sizes ${PROJECT_SOURCE_DIR}/cells/sizes
                 --netlists ${CMAKE_CURRENT_SOURCE_DIR}/cases/charlib --out ${CMAKE_CURRENT_BINARY_DIR}/charlib_runs/nomodel
                 tsz_hskeep_1)
set_tests_properties(charlib/corner_without_models_fails PROPERTIES
                     PASS_REGULAR_EXPRESSION "odd.*xx|xx.*odd" ENVIRONMENT "PDK_ROOT=$ENV{PDK_ROOT}")

# a step record that is not there stops the corner
add_test(NAME charlib/missing_step_record_fails
         COMMAND tarsize characterise --corner tt --corners ${PROJECT_SOURCE_DIR}/signoff/tarsize.limits.toml
                 --steps ${CMAKE_CURRENT_SOURCE_DIR}/cases/charlib/absent_steps.toml
                 --template ${PROJECT_SOURCE_DIR}/tech/template.toml --sizes ${PROJECT_SOURCE_DIR}/cells/sizes
                 --netlists ${CMAKE_CURRENT_SOURCE_DIR}/cases/charlib --out ${CMAKE_CURRENT_BINARY_DIR}/charlib_runs/no_record
                 tsz_hskeep_1)
set_tests_properties(charlib/missing_step_record_fails PROPERTIES
                     PASS_REGULAR_EXPRESSION "absent_steps\\.toml" ENVIRONMENT "PDK_ROOT=$ENV{PDK_ROOT}")

# a previous library that is not there, of another corner, or garbled stops the corner
foreach(case absent_previous previous_other_corner previous_garbled)
  add_test(NAME charlib/${case}_fails
           COMMAND tarsize characterise --corner tt --corners ${PROJECT_SOURCE_DIR}/signoff/tarsize.limits.toml
                   --previous ${CMAKE_CURRENT_SOURCE_DIR}/cases/charlib/${case}.lib
                   --template ${PROJECT_SOURCE_DIR}/tech/template.toml --sizes ${PROJECT_SOURCE_DIR}/cells/sizes
                   --netlists ${CMAKE_CURRENT_SOURCE_DIR}/cases/charlib --out ${CMAKE_CURRENT_BINARY_DIR}/charlib_runs/${case}
                   tsz_hskeep_1)
endforeach()
set_tests_properties(charlib/absent_previous_fails PROPERTIES
                     PASS_REGULAR_EXPRESSION "cannot read the previous library .*absent_previous\\.lib"
                     ENVIRONMENT "PDK_ROOT=$ENV{PDK_ROOT}")
set_tests_properties(charlib/previous_other_corner_fails PROPERTIES
                     PASS_REGULAR_EXPRESSION "is the library tarsize_ss, not tarsize_tt"
                     ENVIRONMENT "PDK_ROOT=$ENV{PDK_ROOT}")
set_tests_properties(charlib/previous_garbled_fails PROPERTIES
                     PASS_REGULAR_EXPRESSION "previous_garbled\\.lib:7: expected"
                     ENVIRONMENT "PDK_ROOT=$ENV{PDK_ROOT}")

# The top of tsz_hskeep_1's D fall capacitance range, simulated again at its max_transition on
# signoff extract's netlist. The libraries of 0698224 stopped at 10.6 fF while the edge they
# allowed, 2.5074 ns, draws 28.6 fF from the driver on today's cell.
set(held_charge "${python}" ${benches}/check_held_charge.py --netlist ${PROJECT_SOURCE_DIR}/build/extracted/tsz_hskeep_1.spice)
foreach(corner tt ss fs_hot)
  add_test(NAME charlib/held_charge_${corner}
           COMMAND ${held_charge} --liberty ${PROJECT_SOURCE_DIR}/cells/lib/tarsize_${corner}.lib --corner ${corner}
                   --folder ${bench_runs}/held_charge_${corner})
endforeach()
add_test(NAME charlib/held_charge_0698224_fails
         COMMAND ${held_charge} --liberty ${CMAKE_CURRENT_SOURCE_DIR}/cases/hskeep_path/tarsize_tt_0698224.lib
                 --folder ${bench_runs}/held_charge_0698224)
add_test(NAME charlib/held_charge_without_range_fails
         COMMAND ${held_charge} --liberty ${CMAKE_CURRENT_SOURCE_DIR}/cases/charlib/held_no_range.lib
                 --folder ${bench_runs}/held_charge_without_range)
set_tests_properties(charlib/held_charge_tt charlib/held_charge_ss charlib/held_charge_fs_hot PROPERTIES
                     TIMEOUT 120 PASS_REGULAR_EXPRESSION "\nPASS\n" ENVIRONMENT "PDK_ROOT=$ENV{PDK_ROOT}")
set_tests_properties(charlib/held_charge_0698224_fails PROPERTIES TIMEOUT 120
                     PASS_REGULAR_EXPRESSION "D falling at 2\\.5074 ns: .* 10\\.59 fF at the top.*\nFAIL the two differ"
                     ENVIRONMENT "PDK_ROOT=$ENV{PDK_ROOT}")
set_tests_properties(charlib/held_charge_without_range_fails PROPERTIES TIMEOUT 60
                     PASS_REGULAR_EXPRESSION "FAIL .*held_no_range\\.lib: pin D of tsz_hskeep_1 has no fall_capacitance_range"
                     ENVIRONMENT "PDK_ROOT=$ENV{PDK_ROOT}")

# just past the 5% limit and just inside it, with the charge above the top and below it
add_test(NAME charlib/held_charge_limit COMMAND "${python}" ${benches}/check_held_charge.py --limit)
set_tests_properties(charlib/held_charge_limit PROPERTIES TIMEOUT 60 PASS_REGULAR_EXPRESSION "\nPASS\n"
                     ENVIRONMENT "${python_environment}")

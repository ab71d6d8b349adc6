add_executable(test_liberty unit/test_liberty.cpp)
target_link_libraries(test_liberty PRIVATE tarsize_core Catch2::Catch2WithMain)
target_compile_definitions(test_liberty PRIVATE KIT_LIBERTY="$ENV{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
catch_discover_tests(test_liberty TEST_PREFIX "liberty/" PROPERTIES TIMEOUT 60)

add_executable(liberty_sample unit/liberty_sample.cpp)
target_link_libraries(liberty_sample PRIVATE tarsize_core)

set(liberty_cases ${CMAKE_CURRENT_SOURCE_DIR}/cases/liberty)
set(liberty_runs ${CMAKE_CURRENT_BINARY_DIR}/liberty_runs)

foreach(tool sta yosys iverilog)
  add_test(NAME liberty/${tool}_reads_sample
           COMMAND "${python}" ${unit}/check_liberty_tools.py --tool ${tool}
                   --program $<TARGET_FILE:liberty_sample> --folder ${liberty_runs}/${tool})
endforeach()

# checks that must fail
add_test(NAME liberty/sta_warning_fails
         COMMAND "${python}" ${unit}/check_liberty_tools.py --tool sta
                 --library ${liberty_cases}/unknown_related_pin.lib --folder ${liberty_runs}/sta_warning)
set_tests_properties(liberty/sta_warning_fails PROPERTIES PASS_REGULAR_EXPRESSION "FAIL sta on read: Warning 1294: .*port C not found")
add_test(NAME liberty/yosys_unbalanced_fails
         COMMAND "${python}" ${unit}/check_liberty_tools.py --tool yosys
                 --library ${liberty_cases}/unbalanced.lib --folder ${liberty_runs}/yosys_unbalanced)
set_tests_properties(liberty/yosys_unbalanced_fails PROPERTIES PASS_REGULAR_EXPRESSION "FAIL yosys read_liberty -lib .*Syntax error in liberty file")
add_test(NAME liberty/missing_library_fails
         COMMAND "${python}" ${unit}/check_liberty_tools.py --tool sta
                 --library ${liberty_cases}/absent.lib --folder ${liberty_runs}/missing_library)
set_tests_properties(liberty/missing_library_fails PROPERTIES PASS_REGULAR_EXPRESSION "FAIL .*absent\\.lib does not exist")
add_test(NAME liberty/missing_tool_fails
         COMMAND "${python}" ${unit}/check_liberty_tools.py --tool sta --sta ${liberty_cases}/absent/sta
                 --program $<TARGET_FILE:liberty_sample> --folder ${liberty_runs}/missing_tool)
set_tests_properties(liberty/missing_tool_fails PROPERTIES PASS_REGULAR_EXPRESSION "FAIL .*absent/sta cannot run")
add_test(NAME liberty/garbled_report_fails
         COMMAND "${python}" ${unit}/check_liberty_tools.py --tool sta --sta ${liberty_cases}/garbled_sta.sh
                 --program $<TARGET_FILE:liberty_sample> --folder ${liberty_runs}/garbled_report)
set_tests_properties(liberty/garbled_report_fails PROPERTIES PASS_REGULAR_EXPRESSION "FAIL .*cannot read '0\\.29l538' as a number")

set_tests_properties(
  liberty/sta_reads_sample liberty/yosys_reads_sample liberty/iverilog_reads_sample
  liberty/sta_warning_fails liberty/yosys_unbalanced_fails liberty/missing_library_fails
  liberty/missing_tool_fails liberty/garbled_report_fails
  PROPERTIES TIMEOUT 120 ENVIRONMENT "${python_environment}")

# sizing loop: picks, the noise search, requirements and measures on stand-in cells
add_executable(test_sizing unit/test_sizing.cpp)
target_link_libraries(test_sizing PRIVATE tarsize_core Catch2::Catch2WithMain)
target_compile_definitions(test_sizing PRIVATE TARSIZE_SOURCE_DIR="${PROJECT_SOURCE_DIR}"
                                               TARSIZE_BINARY_DIR="${CMAKE_CURRENT_BINARY_DIR}")
catch_discover_tests(test_sizing TEST_PREFIX "sizing/" PROPERTIES TIMEOUT 300
                     ENVIRONMENT "PDK_ROOT=$ENV{PDK_ROOT}")

# sizes the generator refuses make an infeasible candidate with the generator's reason; the loop
# gets a copy, because it writes its outputs into the sizes folder
file(COPY ${CMAKE_CURRENT_SOURCE_DIR}/cases/sizing/refused DESTINATION ${CMAKE_CURRENT_BINARY_DIR}/sizing_cases)
add_test(NAME sizing/refused_sizes_are_infeasible
         COMMAND tarsize loop --rescore --sizes ${CMAKE_CURRENT_BINARY_DIR}/sizing_cases/refused
                 --precharge ${PROJECT_SOURCE_DIR}/cells/sizes/tsz_mlfoot4_1.precharge.toml
                 --run ${CMAKE_CURRENT_BINARY_DIR}/sizing_runs/refused tsz_mlfoot4_1)
set_tests_properties(sizing/refused_sizes_are_infeasible PROPERTIES
                     PASS_REGULAR_EXPRESSION "miss: .*infeasible: the generator refuses it: .*MPK is drawn as one finger"
                     ENVIRONMENT "PDK_ROOT=$ENV{PDK_ROOT}" WORKING_DIRECTORY ${PROJECT_SOURCE_DIR})

# a kit that is not on the machine stops the loop before anything is drawn
add_test(NAME sizing/unknown_kit_fails
         COMMAND tarsize loop --rescore --kit nokit --sizes ${PROJECT_SOURCE_DIR}/cells/sizes
                 --run ${CMAKE_CURRENT_BINARY_DIR}/sizing_runs/nokit tsz_mlfoot4_1)
set_tests_properties(sizing/unknown_kit_fails PROPERTIES PASS_REGULAR_EXPRESSION "no kit nokit under" ENVIRONMENT "PDK_ROOT=$ENV{PDK_ROOT}"
                     WORKING_DIRECTORY ${PROJECT_SOURCE_DIR})

# the loop runs no candidate without the low phase of its evaluate stimulus
add_test(NAME sizing/missing_precharge_record_fails
         COMMAND tarsize loop --rescore --precharge ${CMAKE_CURRENT_SOURCE_DIR}/cases/sizing/absent.precharge.toml
                 --run ${CMAKE_CURRENT_BINARY_DIR}/sizing_runs/no_precharge tsz_mlfoot4_1)
set_tests_properties(sizing/missing_precharge_record_fails PROPERTIES
                     PASS_REGULAR_EXPRESSION "precharge record .*absent\\.precharge\\.toml does not exist"
                     ENVIRONMENT "PDK_ROOT=$ENV{PDK_ROOT}" WORKING_DIRECTORY ${PROJECT_SOURCE_DIR})

# the precharge study on a stand-in whose delay grows with the hold, at every loop corner
add_test(NAME sizing/precharge_study_on_standin
         COMMAND tarsize precharge --netlist ${CMAKE_CURRENT_SOURCE_DIR}/cases/sizing/hold_standin.spice
                 --sizes ${CMAKE_CURRENT_BINARY_DIR}/sizing_runs/precharge_sizes
                 --run ${CMAKE_CURRENT_BINARY_DIR}/sizing_runs/precharge tsz_mlfoot4_1)
set_tests_properties(sizing/precharge_study_on_standin PROPERTIES
                     PASS_REGULAR_EXPRESSION "sf_hot: least low phase 5\\.[34] ns; at 5\\.[34] ns bit0_a1b0_rest0 [^\n]*every pattern: bit0_a1b0_rest0"
                     TIMEOUT 300
                     ENVIRONMENT "PDK_ROOT=$ENV{PDK_ROOT}" WORKING_DIRECTORY ${PROJECT_SOURCE_DIR})
add_test(NAME sizing/precharge_missing_netlist_fails
         COMMAND tarsize precharge --netlist ${CMAKE_CURRENT_SOURCE_DIR}/cases/sizing/absent.spice
                 --sizes ${CMAKE_CURRENT_BINARY_DIR}/sizing_runs/precharge_absent
                 --run ${CMAKE_CURRENT_BINARY_DIR}/sizing_runs/precharge_absent tsz_mlfoot4_1)
set_tests_properties(sizing/precharge_missing_netlist_fails PROPERTIES
                     PASS_REGULAR_EXPRESSION "netlist .*absent\\.spice does not exist"
                     ENVIRONMENT "PDK_ROOT=$ENV{PDK_ROOT}" WORKING_DIRECTORY ${PROJECT_SOURCE_DIR})

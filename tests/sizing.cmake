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

# Fault copies of the tree, which must build through the shared compiler cache
set(fault_cases ${CMAKE_CURRENT_LIST_DIR}/cases/faults)
set(fault_patches ${CMAKE_CURRENT_LIST_DIR}/faults)
set(fault_runs ${CMAKE_CURRENT_BINARY_DIR}/fault_runs)
set(check_fault_build "${python}" ${unit}/check_fault_build.py)
set(expect_failure "${python}" ${benches}/expect_failure.py)

# The Makefile exports CCACHE_DIR while it runs cmake, and the real runs must use that cache. Without
# it they fail when run, so that a configure outside make shows up as a failure and not as a skip.
set(fault_cache_dir "$ENV{CCACHE_DIR}")
if(fault_cache_dir STREQUAL "")
  set(fault_build_check "${python}" -c "raise SystemExit('FAIL CCACHE_DIR was empty when cmake ran, so configure through make tool')")
else()
  set(fault_build_check ${check_fault_build})
endif()

# real copies with the build lines of signoff/tarsize.toml
add_test(NAME faults/keeper_width_halved_build
         COMMAND ${fault_build_check} --source ${PROJECT_SOURCE_DIR} --patch ${fault_patches}/keeper_width_halved.patch
                 --build "make commit-views TOOL_DIR=build/fault-tool TOOL_TARGET='--target tarsize'"
                 --folder ${fault_runs}/keeper_width_halved)
# only the build part of the loop fault's line, without the re-score
add_test(NAME faults/loop_prelayout_netlist_build
         COMMAND ${fault_build_check} --source ${PROJECT_SOURCE_DIR} --patch ${fault_patches}/loop_prelayout_netlist.patch
                 --build "make tool TOOL_DIR=build/fault-tool TOOL_TARGET='--target tarsize'"
                 --folder ${fault_runs}/loop_prelayout_netlist)
set_tests_properties(faults/keeper_width_halved_build faults/loop_prelayout_netlist_build PROPERTIES
                     PASS_REGULAR_EXPRESSION "PASS compiled" FAIL_REGULAR_EXPRESSION "FAIL"
                     TIMEOUT 600 ENVIRONMENT "${python_environment};CCACHE_DIR=${fault_cache_dir}")

# Stats logs of real fault builds, cut down to five records each. The first is of keeper_width_halved,
# the second of foot_contacts_removed with loop_prelayout_netlist applied on top.
add_test(NAME faults/stats_touched_file_only
         COMMAND ${check_fault_build} --stats ${fault_cases}/keeper_width_halved_stats.txt --touched src/cells/mlfoot4.cpp)
set_tests_properties(faults/stats_touched_file_only PROPERTIES
                     PASS_REGULAR_EXPRESSION "PASS compiled \\.\\./\\.\\./src/cells/mlfoot4\\.cpp, cache hits 4, misses 1"
                     FAIL_REGULAR_EXPRESSION "FAIL")
add_test(NAME faults/stats_one_more_miss_fails
         COMMAND ${expect_failure}
                 --message "FAIL the build compiled 2 of 5 sources, where the patch allows 1: .*src/sizing/loop\\.cpp missed the cache \\(cache_miss\\), but the patch does not touch it"
                 -- ${check_fault_build} --stats ${fault_cases}/foot_and_loop_stats.txt --touched src/cells/mlfoot4.cpp)
add_test(NAME faults/stats_garbled_fails
         COMMAND ${expect_failure} --message "FAIL stats log .*garbled_stats\\.txt line 6: cannot parse 'local_storage_rea'"
                 -- ${check_fault_build} --stats ${fault_cases}/garbled_stats.txt --touched src/cells/mlfoot4.cpp)
add_test(NAME faults/stats_empty_fails
         COMMAND ${expect_failure} --message "FAIL stats log .*empty_stats\\.txt is empty"
                 -- ${check_fault_build} --stats ${fault_cases}/empty_stats.txt --touched src/cells/mlfoot4.cpp)
add_test(NAME faults/stats_missing_fails
         COMMAND ${expect_failure} --message "FAIL stats log .*absent_stats\\.txt does not exist"
                 -- ${check_fault_build} --stats ${fault_cases}/absent_stats.txt --touched src/cells/mlfoot4.cpp)
add_test(NAME faults/stats_header_refused
         COMMAND ${expect_failure} --message "FAIL the patch touches src/cells/cells\\.hpp, which is compiled only where it is included"
                 -- ${check_fault_build} --stats ${fault_cases}/keeper_width_halved_stats.txt
                    --touched src/cells/mlfoot4.cpp src/cells/cells.hpp)

# PATH of an empty folder, so there is no ccache
file(MAKE_DIRECTORY ${fault_runs}/empty_path)
add_test(NAME faults/no_ccache_fails
         COMMAND ${expect_failure} --message "FAIL ccache is not on PATH"
                 -- ${check_fault_build} --stats ${fault_cases}/keeper_width_halved_stats.txt --touched src/cells/mlfoot4.cpp)
set_tests_properties(faults/no_ccache_fails PROPERTIES ENVIRONMENT "${python_environment};PATH=${fault_runs}/empty_path")

# copies that stop before or at the build
add_test(NAME faults/not_a_checkout_fails
         COMMAND ${expect_failure} --message "FAIL source .*cases/faults is inside the git checkout .*, not its root"
                 -- ${check_fault_build} --source ${fault_cases} --patch ${fault_patches}/keeper_width_halved.patch
                    --build true --folder ${fault_runs}/not_a_checkout)
add_test(NAME faults/stale_patch_fails
         COMMAND ${expect_failure} --message "FAIL patch .*stale\\.patch does not apply: [\\s\\S]*Hunk #1 FAILED"
                 -- ${check_fault_build} --source ${PROJECT_SOURCE_DIR} --patch ${fault_cases}/stale.patch
                    --build true --folder ${fault_runs}/stale_patch)
add_test(NAME faults/failed_build_fails
         COMMAND ${expect_failure} --message "FAIL the build exited with 2, [\\s\\S]*No rule to make target 'no-such-goal'"
                 -- ${check_fault_build} --source ${PROJECT_SOURCE_DIR} --patch ${fault_patches}/keeper_width_halved.patch
                    --build "make no-such-goal" --folder ${fault_runs}/failed_build)

set_tests_properties(
  faults/stats_touched_file_only faults/stats_one_more_miss_fails faults/stats_garbled_fails faults/stats_empty_fails
  faults/stats_missing_fails faults/stats_header_refused
  PROPERTIES TIMEOUT 30 ENVIRONMENT "${python_environment}")
set_tests_properties(faults/not_a_checkout_fails faults/stale_patch_fails faults/failed_build_fails PROPERTIES
                     TIMEOUT 60 ENVIRONMENT "${python_environment}")

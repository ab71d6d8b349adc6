# Agreement bench of tsz_mlfoot4_1 against the loop's picks, and the provenance of the loop's sizes
set(agreement_cases ${CMAKE_CURRENT_LIST_DIR}/cases/agreement)
# signoff extract's netlist, which make lib leaves in build/extracted
set(agreement_netlist ${PROJECT_SOURCE_DIR}/build/extracted/tsz_mlfoot4_1.spice)
set(agreement_runs ${bench_runs}/agreement)
set(check_agreement "${python}" ${benches}/check_agreement_bench.py)
set(expect_failure "${python}" ${benches}/expect_failure.py)
set(check_provenance "${python}" ${benches}/check_provenance.py)

# error_pct against its formula, pick above and below the delay
add_test(NAME agreement/bench_pick_above
         COMMAND ${check_agreement} --netlist ${agreement_netlist} --picks ${agreement_cases}/above.picks.sp
                 --pick 300 --side above --folder ${agreement_runs}/pick_above)
add_test(NAME agreement/bench_pick_below
         COMMAND ${check_agreement} --netlist ${agreement_netlist} --picks ${agreement_cases}/below.picks.sp
                 --pick 150 --side below --folder ${agreement_runs}/pick_below)

# ss and sf_hot share their supply and temperature; each run must take its own corner's pick
add_test(NAME agreement/bench_ss_takes_its_pick
         COMMAND ${check_agreement} --netlist ${agreement_netlist} --picks ${agreement_cases}/ss_sf_hot.picks.sp
                 --corner ss --pick 500 --side above --folder ${agreement_runs}/ss_pick)
add_test(NAME agreement/bench_sf_hot_takes_its_pick
         COMMAND ${check_agreement} --netlist ${agreement_netlist} --picks ${agreement_cases}/ss_sf_hot.picks.sp
                 --corner sf_hot --pick 200 --side below --folder ${agreement_runs}/sf_hot_pick)

# bench runs that must fail
add_test(NAME agreement/bench_corner_without_pick_fails
         COMMAND ${check_agreement} --netlist ${agreement_netlist} --picks ${agreement_cases}/no_tt.picks.sp
                 --fails "no_tt\\.picks\\.sp has no pick_tt_ps" --folder ${agreement_runs}/corner_without_pick)
add_test(NAME agreement/bench_garbled_picks_fails
         COMMAND ${check_agreement} --netlist ${agreement_netlist} --picks ${agreement_cases}/garbled.picks.sp
                 --fails "garbled\\.picks\\.sp line 2: pick_tt_ps = '27l\\.3' is not a positive number"
                 --folder ${agreement_runs}/garbled_picks)
add_test(NAME agreement/bench_zero_pick_fails
         COMMAND ${check_agreement} --netlist ${agreement_netlist} --picks ${agreement_cases}/zero.picks.sp
                 --fails "zero\\.picks\\.sp line 2: pick_tt_ps = '0' is not a positive number"
                 --folder ${agreement_runs}/zero_pick)
add_test(NAME agreement/bench_missing_picks_fails
         COMMAND ${check_agreement} --netlist ${agreement_netlist} --picks ${agreement_cases}/absent.picks.sp
                 --fails "picks .*absent\\.picks\\.sp does not exist" --folder ${agreement_runs}/missing_picks)
add_test(NAME agreement/bench_missing_netlist_fails
         COMMAND ${check_agreement} --netlist ${agreement_cases}/absent.spice
                 --picks ${agreement_cases}/above.picks.sp --fails "netlist .*absent\\.spice does not exist"
                 --folder ${agreement_runs}/missing_netlist)
add_test(NAME agreement/bench_failed_measure_fails
         COMMAND ${check_agreement} --netlist ${agreement_cases}/stuck_miss.spice
                 --picks ${agreement_cases}/above.picks.sp --fails "failed measure: bit0_a1b0_s, .*delay_ps, .*error_pct"
                 --folder ${agreement_runs}/failed_measure)
add_test(NAME agreement/bench_ngspice_error_fails
         COMMAND ${check_agreement} --netlist ${agreement_cases}/other_cell.spice
                 --picks ${agreement_cases}/above.picks.sp --fails "ngspice: Error: unknown subckt: .*tsz_mlfoot4_1"
                 --folder ${agreement_runs}/ngspice_error)

# provenance of the sizes
add_test(NAME agreement/provenance_match
         COMMAND ${check_provenance} --sizes ${agreement_cases}/provenance_match.toml
                 --netlist ${agreement_cases}/picked.spice)
add_test(NAME agreement/provenance_other_sha_fails
         COMMAND ${expect_failure}
                 --message "FAIL sha256 of .*picked\\.spice is [0-9a-f]{64}, but sizes .* records [0-9a-f]{64}"
                 -- ${check_provenance} --sizes ${agreement_cases}/provenance_other_sha.toml
                 --netlist ${agreement_cases}/picked.spice)
add_test(NAME agreement/provenance_schematic_fails
         COMMAND ${expect_failure} --message "FAIL .*source is 'schematic', not 'extracted'"
                 -- ${check_provenance} --sizes ${agreement_cases}/provenance_schematic.toml
                 --netlist ${agreement_cases}/picked.spice)
add_test(NAME agreement/provenance_missing_netlist_fails
         COMMAND ${expect_failure} --message "FAIL netlist .*absent\\.spice does not exist"
                 -- ${check_provenance} --sizes ${agreement_cases}/provenance_match.toml
                 --netlist ${agreement_cases}/absent.spice)
add_test(NAME agreement/provenance_missing_sizes_fails
         COMMAND ${expect_failure} --message "FAIL sizes .*absent\\.toml does not exist"
                 -- ${check_provenance} --sizes ${agreement_cases}/absent.toml
                 --netlist ${agreement_cases}/picked.spice)
add_test(NAME agreement/provenance_no_netlist_table_fails
         COMMAND ${expect_failure} --message "FAIL .*provenance_no_netlist\\.toml has no \\[netlist\\] table"
                 -- ${check_provenance} --sizes ${agreement_cases}/provenance_no_netlist.toml
                 --netlist ${agreement_cases}/picked.spice)
add_test(NAME agreement/provenance_short_sha_fails
         COMMAND ${expect_failure} --message "FAIL .*sha256 '[0-9a-f]{63}' is not 64 hexadecimal digits"
                 -- ${check_provenance} --sizes ${agreement_cases}/provenance_short_sha.toml
                 --netlist ${agreement_cases}/picked.spice)
add_test(NAME agreement/provenance_letter_sha_fails
         COMMAND ${expect_failure} --message "FAIL .*sha256 '[0-9a-f]{40}g[0-9a-f]{23}' is not 64 hexadecimal digits"
                 -- ${check_provenance} --sizes ${agreement_cases}/provenance_letter_sha.toml
                 --netlist ${agreement_cases}/picked.spice)
add_test(NAME agreement/provenance_cut_sizes_fails
         COMMAND ${expect_failure} --message "FAIL sizes .*provenance_cut\\.toml is not TOML"
                 -- ${check_provenance} --sizes ${agreement_cases}/provenance_cut.toml
                 --netlist ${agreement_cases}/picked.spice)

set_tests_properties(
  agreement/bench_pick_above agreement/bench_pick_below agreement/bench_corner_without_pick_fails
  agreement/bench_ss_takes_its_pick agreement/bench_sf_hot_takes_its_pick
  agreement/bench_garbled_picks_fails agreement/bench_zero_pick_fails agreement/bench_missing_picks_fails
  agreement/bench_missing_netlist_fails agreement/bench_failed_measure_fails agreement/bench_ngspice_error_fails
  agreement/provenance_match agreement/provenance_other_sha_fails agreement/provenance_schematic_fails
  agreement/provenance_missing_netlist_fails agreement/provenance_missing_sizes_fails
  agreement/provenance_no_netlist_table_fails agreement/provenance_short_sha_fails
  agreement/provenance_letter_sha_fails agreement/provenance_cut_sizes_fails
  PROPERTIES TIMEOUT 120 ENVIRONMENT "${python_environment}")

# the committed sizes against the netlist that signoff extract writes now
add_test(NAME agreement/provenance_committed
         COMMAND ${check_provenance} --sizes ${PROJECT_SOURCE_DIR}/cells/sizes/tsz_mlfoot4_1.toml
                 --netlist ${agreement_netlist})
set_tests_properties(agreement/provenance_committed PROPERTIES TIMEOUT 60 ENVIRONMENT "${python_environment}")

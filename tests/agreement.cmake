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
add_test(NAME agreement/bench_missing_precharge_fails
         COMMAND ${check_agreement} --netlist ${agreement_netlist} --picks ${agreement_cases}/above.picks.sp
                 --precharge ${agreement_cases}/absent.precharge.toml
                 --fails "precharge record .*absent\\.precharge\\.toml does not exist"
                 --folder ${agreement_runs}/missing_precharge)
add_test(NAME agreement/bench_garbled_precharge_fails
         COMMAND ${check_agreement} --netlist ${agreement_netlist} --picks ${agreement_cases}/above.picks.sp
                 --precharge ${agreement_cases}/garbled.precharge.toml
                 --fails "precharge record .*garbled\\.precharge\\.toml is not TOML"
                 --folder ${agreement_runs}/garbled_precharge)
add_test(NAME agreement/bench_precharge_without_table_fails
         COMMAND ${check_agreement} --netlist ${agreement_netlist} --picks ${agreement_cases}/above.picks.sp
                 --precharge ${agreement_cases}/no_stimulus.precharge.toml
                 --fails "precharge record .*no_stimulus\\.precharge\\.toml has no \\[stimulus\\] table"
                 --folder ${agreement_runs}/precharge_without_table)
add_test(NAME agreement/bench_precharge_without_low_fails
         COMMAND ${check_agreement} --netlist ${agreement_netlist} --picks ${agreement_cases}/above.picks.sp
                 --precharge ${agreement_cases}/no_low_ps.precharge.toml
                 --fails "precharge record .*no_low_ps\\.precharge\\.toml has no low_ps in \\[stimulus\\]"
                 --folder ${agreement_runs}/precharge_without_low)
add_test(NAME agreement/bench_fraction_low_fails
         COMMAND ${check_agreement} --netlist ${agreement_netlist} --picks ${agreement_cases}/above.picks.sp
                 --precharge ${agreement_cases}/fraction.precharge.toml
                 --fails "fraction\\.precharge\\.toml: low_ps = 5000\\.5 is not a positive whole number of ps"
                 --folder ${agreement_runs}/fraction_low)
add_test(NAME agreement/bench_zero_low_fails
         COMMAND ${check_agreement} --netlist ${agreement_netlist} --picks ${agreement_cases}/above.picks.sp
                 --precharge ${agreement_cases}/zero.precharge.toml
                 --fails "zero\\.precharge\\.toml: low_ps = 0 is not a positive whole number of ps"
                 --folder ${agreement_runs}/zero_low)
add_test(NAME agreement/bench_failed_measure_fails
         COMMAND ${check_agreement} --netlist ${agreement_cases}/stuck_miss.spice
                 --picks ${agreement_cases}/above.picks.sp --fails "failed measure: bit0_a1b0_rest0_s, .*delay_ps, .*error_pct"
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
  agreement/bench_missing_precharge_fails agreement/bench_garbled_precharge_fails
  agreement/bench_precharge_without_table_fails agreement/bench_precharge_without_low_fails
  agreement/bench_fraction_low_fails agreement/bench_zero_low_fails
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

# the precharge record's sweep against a plain deck of its own, on the netlist the record names
set(check_sweep "${python}" ${benches}/check_sweep_record.py)
set(sweep_states bit3_a0b1_rest101 bit0_a1b0_rest010)
add_test(NAME agreement/sweep_record_tt
         COMMAND ${check_sweep} --netlist ${agreement_netlist} --corner tt --states ${sweep_states}
                 --folder ${agreement_runs}/sweep_tt)
add_test(NAME agreement/sweep_record_ss
         COMMAND ${check_sweep} --netlist ${agreement_netlist} --corner ss --states bit1_a0b1_rest011
                 --folder ${agreement_runs}/sweep_ss)

# a record 0.06 ps off, just past the 0.05 ps the check allows
add_test(NAME agreement/sweep_record_shift_setup
         COMMAND "${python}" ${benches}/shift_record.py ${PROJECT_SOURCE_DIR}/cells/sizes/tsz_mlfoot4_1.precharge.toml
                 ${agreement_runs}/shifted.precharge.toml --corner tt --state bit3_a0b1_rest101 --by-ps 0.06)
set_tests_properties(agreement/sweep_record_shift_setup PROPERTIES FIXTURES_SETUP shifted_record)
add_test(NAME agreement/sweep_record_shifted_fails
         COMMAND ${expect_failure} --message "bit3_a0b1_rest101: the record's .* is not within 0\\.05 ps" --
                 ${check_sweep} --record ${agreement_runs}/shifted.precharge.toml --netlist ${agreement_netlist}
                 --corner tt --states bit3_a0b1_rest101 --folder ${agreement_runs}/sweep_shifted)
set_tests_properties(agreement/sweep_record_shifted_fails PROPERTIES FIXTURES_REQUIRED shifted_record)
add_test(NAME agreement/sweep_record_other_netlist_fails
         COMMAND ${expect_failure} --message "the record is of the netlist [0-9a-f]{64}, not of .*picked\\.spice" --
                 ${check_sweep} --netlist ${agreement_cases}/picked.spice --states bit3_a0b1_rest101
                 --folder ${agreement_runs}/sweep_other_netlist)
add_test(NAME agreement/sweep_record_unknown_state_fails
         COMMAND ${expect_failure} --message "has no bit3_a0b1_rest111x|not a state name" --
                 ${check_sweep} --netlist ${agreement_netlist} --states bit3_a0b1_rest111x
                 --folder ${agreement_runs}/sweep_unknown_state)
add_test(NAME agreement/sweep_record_missing_fails
         COMMAND ${expect_failure} --message "precharge record .*absent\\.precharge\\.toml does not exist" --
                 ${check_sweep} --record ${agreement_cases}/absent.precharge.toml --netlist ${agreement_netlist}
                 --states bit3_a0b1_rest101 --folder ${agreement_runs}/sweep_missing)
set_tests_properties(agreement/sweep_record_tt agreement/sweep_record_ss agreement/sweep_record_shift_setup
                     agreement/sweep_record_shifted_fails agreement/sweep_record_other_netlist_fails
                     agreement/sweep_record_unknown_state_fails agreement/sweep_record_missing_fails
                     PROPERTIES TIMEOUT 120 ENVIRONMENT "${python_environment}")

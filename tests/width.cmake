# The CLK low width bench of tsz_mlfoot4_1, run outside signoff against the rows of signoff/tarsize.toml
set(width_cases ${CMAKE_CURRENT_LIST_DIR}/cases/width)
set(width_committed ${width_cases}/tarsize_tt_29ab8ba.lib)
# signoff extract's netlist, which make lib leaves in build/extracted
set(width_netlist ${PROJECT_SOURCE_DIR}/build/extracted/tsz_mlfoot4_1.spice)
set(width_standin ${width_cases}/brise_worst_standin.spice)
set(width_runs ${bench_runs}/width)
set(check_width "${python}" ${benches}/check_width_bench.py)
set(width_rows mlfoot4_width_b_rising mlfoot4_width_matches)

# The table of commit 29ab8ba was searched with A falling only, and B rising and B falling need longer.
add_test(NAME width/committed_29ab8ba_fails
         COMMAND ${check_width} --netlist ${width_netlist} --liberty ${width_committed} --rows-fail ${width_rows}
                 --worst bfall_1p263 --folder ${width_runs}/committed_29ab8ba)

# At tt B falling binds at every point. The matching compare misses at 0.328, 0.599, 0.885 and 1.166 ns
# and holds at 0.329, 0.600, 0.886 and 1.167 ns; B rising misses at 0.325 ns and holds at 0.326 ns.
add_test(NAME width/just_long_holds
         COMMAND ${check_width} --netlist ${width_netlist} --liberty ${width_committed}
                 --widths 0.332,0.603,0.889,1.170 --rows-pass ${width_rows} --folder ${width_runs}/just_long)
add_test(NAME width/just_short_fast_fails
         COMMAND ${check_width} --netlist ${width_netlist} --liberty ${width_committed}
                 --widths 0.323,0.603,0.889,1.170 --rows-fail ${width_rows} --worst bfall_0p0186
                 --folder ${width_runs}/just_short_fast)
add_test(NAME width/just_short_slow_fails
         COMMAND ${check_width} --netlist ${width_netlist} --liberty ${width_committed}
                 --widths 0.332,0.603,0.889,1.163 --rows-pass mlfoot4_width_b_rising
                 --rows-fail mlfoot4_width_matches --worst bfall_2p5074 --folder ${width_runs}/just_short_slow)

# worst cell, B rising worst at the fastest CLK in one and B falling worst at the slowest in the other
add_test(NAME width/worst_b_rising_fast
         COMMAND ${check_width} --netlist ${width_cases}/brise_worst_standin.spice --liberty ${width_committed}
                 --worst brise_0p0186 --folder ${width_runs}/worst_b_rising_fast)
add_test(NAME width/worst_b_falling_slow
         COMMAND ${check_width} --netlist ${width_cases}/bfall_worst_standin.spice --liberty ${width_committed}
                 --widths 1.2,1.0,0.9,0.8 --worst bfall_2p5074 --folder ${width_runs}/worst_b_falling_slow)

# runs that must fail with a message and no figure
add_test(NAME width/stuck_miss_fails
         COMMAND ${check_width} --netlist ${width_cases}/stuck_standin.spice --liberty ${width_committed}
                 --fails "afall_0p0186: MISS reaches only .* V in the mismatching compare, not VDD/2"
                 --folder ${width_runs}/stuck_miss)
add_test(NAME width/corner_without_liberty_fails
         COMMAND ${check_width} --netlist ${width_standin} --corner sf_cold
                 --fails "corner sf_cold of .*tarsize\\.toml has no Liberty" --folder ${width_runs}/corner_without_liberty)
add_test(NAME width/missing_liberty_fails
         COMMAND ${check_width} --netlist ${width_standin} --liberty ${width_cases}/absent.lib
                 --fails "Liberty .*absent\\.lib does not exist" --folder ${width_runs}/missing_liberty)
add_test(NAME width/garbled_width_fails
         COMMAND ${check_width} --netlist ${width_standin} --liberty ${width_cases}/garbled_width.lib
                 --fails "garbled_width\\.lib line 28: '0\\.3O1' in a table is not a number"
                 --folder ${width_runs}/garbled_width)
add_test(NAME width/other_cell_fails
         COMMAND ${check_width} --netlist ${width_standin} --liberty ${width_cases}/other_cell.lib
                 --fails "other_cell\\.lib has no cell tsz_mlfoot4_1" --folder ${width_runs}/other_cell)
add_test(NAME width/no_clk_pin_fails
         COMMAND ${check_width} --netlist ${width_standin} --liberty ${width_cases}/no_clk_pin.lib
                 --fails "no_clk_pin\\.lib: cell tsz_mlfoot4_1 has no pin CLK" --folder ${width_runs}/no_clk_pin)
add_test(NAME width/no_width_group_fails
         COMMAND ${check_width} --netlist ${width_standin} --liberty ${width_cases}/no_width_group.lib
                 --fails "no_width_group\\.lib: pin CLK of tsz_mlfoot4_1 has no min_pulse_width group"
                 --folder ${width_runs}/no_width_group)
add_test(NAME width/no_fall_table_fails
         COMMAND ${check_width} --netlist ${width_standin} --liberty ${width_cases}/no_fall_table.lib
                 --fails "no_fall_table\\.lib: min_pulse_width of pin CLK has no fall_constraint"
                 --folder ${width_runs}/no_fall_table)
add_test(NAME width/three_points_fails
         COMMAND ${check_width} --netlist ${width_standin} --liberty ${width_cases}/three_points.lib
                 --fails "three_points\\.lib line 25: the CLK width table is 1 by 3, not 1 by 4"
                 --folder ${width_runs}/three_points)
add_test(NAME width/wrong_corner_fails
         COMMAND ${check_width} --netlist ${width_standin} --liberty ${width_committed} --corner ss
                 --fails "tarsize_tt_29ab8ba\\.lib: nom_voltage is 1\\.2, but the corner has 1\\.08 V"
                 --folder ${width_runs}/wrong_corner)
add_test(NAME width/no_time_to_switch_fails
         COMMAND ${check_width} --netlist ${width_standin} --liberty ${width_committed} --widths 0.03,0.6,0.9,1.2
                 --fails "a CLK low width of 0\\.03 ns at 0\\.0186 ns leaves no time for the inputs to switch"
                 --folder ${width_runs}/no_time_to_switch)
add_test(NAME width/missing_netlist_fails
         COMMAND ${check_width} --netlist ${width_cases}/absent.spice --liberty ${width_committed}
                 --fails "netlist .*absent\\.spice does not exist" --folder ${width_runs}/missing_netlist)

set_tests_properties(
  width/committed_29ab8ba_fails width/just_long_holds width/just_short_fast_fails width/just_short_slow_fails
  PROPERTIES TIMEOUT 300 ENVIRONMENT "${python_environment}")
set_tests_properties(
  width/worst_b_rising_fast width/worst_b_falling_slow width/stuck_miss_fails width/corner_without_liberty_fails
  width/missing_liberty_fails width/garbled_width_fails width/other_cell_fails width/no_clk_pin_fails
  width/no_width_group_fails width/no_fall_table_fails width/three_points_fails width/wrong_corner_fails
  width/no_time_to_switch_fails width/missing_netlist_fails
  PROPERTIES TIMEOUT 60 ENVIRONMENT "${python_environment}")

# corners, measures and the libngspice session
if(DEFINED ENV{PDK_ROOT} AND NOT "$ENV{PDK_ROOT}" STREQUAL "")
  set(sim_pdk_root "$ENV{PDK_ROOT}")
else()
  set(sim_pdk_root /opt/pdk)
endif()

add_executable(test_sim unit/test_sim.cpp)
target_link_libraries(test_sim PRIVATE tarsize_core Catch2::Catch2WithMain)
target_compile_definitions(test_sim PRIVATE
  TARSIZE_SOURCE_DIR="${PROJECT_SOURCE_DIR}"
  SIM_RUNS="${CMAKE_CURRENT_BINARY_DIR}/sim_runs")
catch_discover_tests(test_sim TEST_PREFIX "sim/"
  PROPERTIES TIMEOUT 60 ENVIRONMENT "PDK_ROOT=${sim_pdk_root}")

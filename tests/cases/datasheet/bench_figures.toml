# ------------------------------------------------------------------------------
# bench_figures.toml   Post-script output of the sleep benches, by run folder
# ------------------------------------------------------------------------------

# The test writes each entry as FOLDER/post.log under a spec folder of its own.

["sleep_leakage/typ_3p30V_25C"]
post = "hvth12_x1_awake_pa = 1.0\nhvth12_x1_sleep_pa = 0.5\nhvth12_x1_ratio = 0.5\n"

["sleep_leakage/typ_3p30V_25C_temp_125"]
post = "hvth12_x1_awake_pa = 200\nhvth12_x1_sleep_pa = 150\nhvth12_x1_ratio = 0.75\n"

["sleep_leakage/slow_3p00V_125C_temp_25"]
post = "hvth12_x1_awake_pa = 0.1\nhvth12_x1_sleep_pa = 0.07\nhvth12_x1_ratio = 0.7\n"

["sleep_leakage/slow_3p00V_125C"]
post = "hvth12_x1_awake_pa = 80\nhvth12_x1_sleep_pa = 40\nhvth12_x1_ratio = 0.4321\n"

["null_phase/typ_3p30V_25C"]
post = "hvth12_x1_residual = 0.0001\nhvth12_x1_fall = 0.2\n# a note line\n"

["null_phase/slow_3p00V_125C"]
post = "hvth12_x1_residual = 0.0002\nhvth12_x1_fall = 0.3\n"

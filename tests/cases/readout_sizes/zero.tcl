# A clock that did not run
set count_table {1.2 {tt {nominal {27 {cco_hz 4e+06 clock_hz 0 cco_predicted_hz 4e+06 clock_predicted_hz 80000}}}}}

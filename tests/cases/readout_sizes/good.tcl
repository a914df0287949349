# Two crossings, the second 10% over its prediction
set count_table {1.2 {tt {nominal {27 {cco_hz 4e+06 clock_hz 80000 cco_predicted_hz 4e+06 clock_predicted_hz 80000} 125 {cco_hz 4.4e+06 clock_hz 80000 cco_predicted_hz 4e+06 clock_predicted_hz 80000}}}}}

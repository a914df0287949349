# A measured frequency that is not a number
set count_table {1.2 {tt {nominal {27 {cco_hz 4.1MHz clock_hz 80000 cco_predicted_hz 4e+06 clock_predicted_hz 80000}}}}}

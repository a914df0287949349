# A table cut off in the middle of an entry
set count_table {1.2 {tt {nominal {27 {cco_hz 4e+06 clock_hz}}}}}

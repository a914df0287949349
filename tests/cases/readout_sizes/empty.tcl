# A table without a crossing
set count_table {}

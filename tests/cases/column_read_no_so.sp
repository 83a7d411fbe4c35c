column_read measurement, no SO node
Vdd vdd_src 0 1.2
Vrwl rwl15 0 PWL(0 0 1.1n 0 1.3n 1.2)
Vpre pre_n 0 PWL(0 0 0.9n 0 1.1n 1.2)

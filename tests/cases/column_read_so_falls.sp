column_read measurement, SO falls and never rises
Vdd vdd_src 0 1.2
Vrwl rwl15 0 PWL(0 0 1.1n 0 1.3n 1.2)
Vso so 0 PWL(0 1.2 1.4n 1.2 1.6n 0)
Vpre pre_n 0 PWL(0 0 0.9n 0 1.1n 1.2)

column_read measurement, known answer: RWL15 crosses half supply at 1.20 ns, SO at 1.50 ns, PRE_N at 1.00 ns
Vdd vdd_src 0 1.2
Vrwl rwl15 0 PWL(0 0 1.1n 0 1.3n 1.2)
Vso so 0 PWL(0 0 1.4n 0 1.6n 1.2)
Vpre pre_n 0 PWL(0 0 0.9n 0 1.1n 1.2)

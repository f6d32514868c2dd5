* driver_cell: kit buffers from their transistor netlists, each on a line's load and on twice it
.param wire_scale=1
.param tin=25p
vlogic vdd_logic 0 {vdd}

* INPUT: the output register's edge, 20 ps 10-90, a rising and a falling edge
vin a 0 pwl(0 0 {t_rise} 0 {t_rise+tin} {vdd} {t_fall} {vdd} {t_fall+tin} 0)

* CELLS: benches/drivers.py adds the kit's subcircuits, one instance a load and the edges' .meas

.options method=trap chgtol=1e-17

* written by xschem/gen/trim.tcl: the trim array's body sizes in um
.param trim_width=1.41 trim_unit_length=5.9 trim_base_length=48.38

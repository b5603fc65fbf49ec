* the array's column line: three RC sections (1.5 kohm and 1.5 pF in all) and its 10 uA source

.subckt column_line col vdd
rcol1 col col1 500
ccol1 col1 0 0.5p
rcol2 col1 col2 500
ccol2 col2 0 0.5p
rcol3 col2 col_end 500
ccol3 col_end 0 0.5p
xcolumn_source col_end column_bias vdd vdd sg13_hv_pmos w=40u l=2u ng=4 m=1
xcolumn_mirror column_bias column_bias vdd vdd sg13_hv_pmos w=40u l=2u ng=4 m=1
icolumn column_bias 0 10u
.ends column_line

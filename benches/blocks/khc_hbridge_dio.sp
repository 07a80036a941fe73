* khc_hbridge clamp: forward voltage of one clamp (dpantenna 150 um x 150 um,
* m = 4, as XCA/XCB/XCF in the block) at 20 mA, at -40, 27 and 105 C.
* Model: dio_tt; for another corner set the .lib line (dio_ss/dio_ff).
* Run from the repository root: PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_hbridge_dio.sp
.temp 27
.lib cornerDIO.lib dio_tt
Id 0 a 20m
XD1 a 0 dpantenna l=150u w=150u m=4
.control
set num_threads=1
foreach t -40 27 105
 set temp=$t
 op
 echo "vf_20ma_at_$t = $&v(a)"
end
.endc
.end

* khc_hbridge clamp: forward voltage and capacitance of one clamp
* Model: dio_tt; for another corner set the .lib line (dio_ss/dio_ff).
* Run from the repository root: PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_hbridge_dio.sp
.temp 27
.lib cornerDIO.lib dio_tt
* one clamp as in khc_hbridge (VBR = 0 here), forward at 20 mA
Id 0 a 20m
XD1 a 0 dpantenna l=150u w=150u
* the same clamp reverse biased by 0.1 V, for its capacitance
Vr k 0 dc 0.1 ac 1
XD2 0 k dpantenna l=150u w=150u
.control
set num_threads=1
foreach t -40 27 105
 set temp=$t
 op
 echo "vf_20ma_at_$t = $&v(a)"
end
set temp=27
ac lin 1 1meg 1meg
let cnode = -imag(i(vr))/(2*pi*1e6)
echo "c_node_f = $&cnode"
.endc
.end

* coil -- the bias coil that khucoilbias drives, as the benches model it
* 1 ohm in series with 10 uH, 20 pF across both (self-resonance
* 1/(2*pi*sqrt(10u*20p)) = 11.3 MHz); Q = 2*pi*f*L/R = 6.3 at 100 kHz.
.subckt coil A B
Lc A m 10u
Rc m B 1
Cp A B 20p
.ends coil

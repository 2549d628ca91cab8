* models/inductor2.lib, written by python -m towpath.spiral_model (make models); edit the generator, not this file

.subckt inductor2 la lb sub w=8u s=2.5u d=100u nr_r=2 csub=1 rser=1 rscale=1 lext=0
.param mu0=1.256637061e-06 eps_ox=3.630217003e-11 eps_si=1.05364835e-10 oct=3.313708499 pi_=3.141592654 gmd_k=0.2235 t2=3 t1=2 h2=11.23 h1=6.43 hx=2.8 rsh2=0.011 rsh1=0.018 rvia=1.1 epi=3.75e-06 sig_epi=5 sig_bulk=2 tcm2=0.0038 tcm1=0.0037
.param kself=0.9687376835 kmutual=0.9822548662
.param wu={w*1e6} su={s*1e6} du={d*1e6} n={nr_r}
.param outer={du+2*n*wu+2*(n-1)*su}
.param track={oct*(n*(du+wu)+n*(n-1)*(wu+su))}

* INDUCTANCE
.param gmd={gmd_k*(wu+t2)*1e-6}
.param r0={oct*(du+wu+0*(wu+su))*1e-6/(2*pi_)} f0={min(max(n-0,0),1)}
.param r1={oct*(du+wu+2*(wu+su))*1e-6/(2*pi_)} f1={min(max(n-1,0),1)}
.param r2={oct*(du+wu+4*(wu+su))*1e-6/(2*pi_)} f2={min(max(n-2,0),1)}
.param r3={oct*(du+wu+6*(wu+su))*1e-6/(2*pi_)} f3={min(max(n-3,0),1)}
.param r4={oct*(du+wu+8*(wu+su))*1e-6/(2*pi_)} f4={min(max(n-4,0),1)}
.param r5={oct*(du+wu+10*(wu+su))*1e-6/(2*pi_)} f5={min(max(n-5,0),1)}
.param l_own={mu0*(f0*r0*(ln(8*r0/gmd)-2)+f1*r1*(ln(8*r1/gmd)-2)+f2*r2*(ln(8*r2/gmd)-2)+f3*r3*(ln(8*r3/gmd)-2)+f4*r4*(ln(8*r4/gmd)-2)+f5*r5*(ln(8*r5/gmd)-2))}
.param k01={sqrt(4*r0*r1)/(r0+r1)}
.param a01_0=1 b01_0={sqrt(1-k01*k01)} s01_0={0.5*k01*k01}
.param a01_1={(a01_0+b01_0)/2} b01_1={sqrt(a01_0*b01_0)} s01_1={s01_0+1*(a01_0-b01_0)*(a01_0-b01_0)/4}
.param a01_2={(a01_1+b01_1)/2} b01_2={sqrt(a01_1*b01_1)} s01_2={s01_1+2*(a01_1-b01_1)*(a01_1-b01_1)/4}
.param a01_3={(a01_2+b01_2)/2} b01_3={sqrt(a01_2*b01_2)} s01_3={s01_2+4*(a01_2-b01_2)*(a01_2-b01_2)/4}
.param a01_4={(a01_3+b01_3)/2} b01_4={sqrt(a01_3*b01_3)} s01_4={s01_3+8*(a01_3-b01_3)*(a01_3-b01_3)/4}
.param a01_5={(a01_4+b01_4)/2} b01_5={sqrt(a01_4*b01_4)} s01_5={s01_4+16*(a01_4-b01_4)*(a01_4-b01_4)/4}
.param a01_6={(a01_5+b01_5)/2} b01_6={sqrt(a01_5*b01_5)} s01_6={s01_5+32*(a01_5-b01_5)*(a01_5-b01_5)/4}
.param kk01={pi_/(2*a01_6)} ee01={kk01*(1-s01_6)}
.param m01={mu0*sqrt(r0*r1)*((2/k01-k01)*kk01-2/k01*ee01)}
.param k02={sqrt(4*r0*r2)/(r0+r2)}
.param a02_0=1 b02_0={sqrt(1-k02*k02)} s02_0={0.5*k02*k02}
.param a02_1={(a02_0+b02_0)/2} b02_1={sqrt(a02_0*b02_0)} s02_1={s02_0+1*(a02_0-b02_0)*(a02_0-b02_0)/4}
.param a02_2={(a02_1+b02_1)/2} b02_2={sqrt(a02_1*b02_1)} s02_2={s02_1+2*(a02_1-b02_1)*(a02_1-b02_1)/4}
.param a02_3={(a02_2+b02_2)/2} b02_3={sqrt(a02_2*b02_2)} s02_3={s02_2+4*(a02_2-b02_2)*(a02_2-b02_2)/4}
.param a02_4={(a02_3+b02_3)/2} b02_4={sqrt(a02_3*b02_3)} s02_4={s02_3+8*(a02_3-b02_3)*(a02_3-b02_3)/4}
.param a02_5={(a02_4+b02_4)/2} b02_5={sqrt(a02_4*b02_4)} s02_5={s02_4+16*(a02_4-b02_4)*(a02_4-b02_4)/4}
.param a02_6={(a02_5+b02_5)/2} b02_6={sqrt(a02_5*b02_5)} s02_6={s02_5+32*(a02_5-b02_5)*(a02_5-b02_5)/4}
.param kk02={pi_/(2*a02_6)} ee02={kk02*(1-s02_6)}
.param m02={mu0*sqrt(r0*r2)*((2/k02-k02)*kk02-2/k02*ee02)}
.param k03={sqrt(4*r0*r3)/(r0+r3)}
.param a03_0=1 b03_0={sqrt(1-k03*k03)} s03_0={0.5*k03*k03}
.param a03_1={(a03_0+b03_0)/2} b03_1={sqrt(a03_0*b03_0)} s03_1={s03_0+1*(a03_0-b03_0)*(a03_0-b03_0)/4}
.param a03_2={(a03_1+b03_1)/2} b03_2={sqrt(a03_1*b03_1)} s03_2={s03_1+2*(a03_1-b03_1)*(a03_1-b03_1)/4}
.param a03_3={(a03_2+b03_2)/2} b03_3={sqrt(a03_2*b03_2)} s03_3={s03_2+4*(a03_2-b03_2)*(a03_2-b03_2)/4}
.param a03_4={(a03_3+b03_3)/2} b03_4={sqrt(a03_3*b03_3)} s03_4={s03_3+8*(a03_3-b03_3)*(a03_3-b03_3)/4}
.param a03_5={(a03_4+b03_4)/2} b03_5={sqrt(a03_4*b03_4)} s03_5={s03_4+16*(a03_4-b03_4)*(a03_4-b03_4)/4}
.param a03_6={(a03_5+b03_5)/2} b03_6={sqrt(a03_5*b03_5)} s03_6={s03_5+32*(a03_5-b03_5)*(a03_5-b03_5)/4}
.param kk03={pi_/(2*a03_6)} ee03={kk03*(1-s03_6)}
.param m03={mu0*sqrt(r0*r3)*((2/k03-k03)*kk03-2/k03*ee03)}
.param k04={sqrt(4*r0*r4)/(r0+r4)}
.param a04_0=1 b04_0={sqrt(1-k04*k04)} s04_0={0.5*k04*k04}
.param a04_1={(a04_0+b04_0)/2} b04_1={sqrt(a04_0*b04_0)} s04_1={s04_0+1*(a04_0-b04_0)*(a04_0-b04_0)/4}
.param a04_2={(a04_1+b04_1)/2} b04_2={sqrt(a04_1*b04_1)} s04_2={s04_1+2*(a04_1-b04_1)*(a04_1-b04_1)/4}
.param a04_3={(a04_2+b04_2)/2} b04_3={sqrt(a04_2*b04_2)} s04_3={s04_2+4*(a04_2-b04_2)*(a04_2-b04_2)/4}
.param a04_4={(a04_3+b04_3)/2} b04_4={sqrt(a04_3*b04_3)} s04_4={s04_3+8*(a04_3-b04_3)*(a04_3-b04_3)/4}
.param a04_5={(a04_4+b04_4)/2} b04_5={sqrt(a04_4*b04_4)} s04_5={s04_4+16*(a04_4-b04_4)*(a04_4-b04_4)/4}
.param a04_6={(a04_5+b04_5)/2} b04_6={sqrt(a04_5*b04_5)} s04_6={s04_5+32*(a04_5-b04_5)*(a04_5-b04_5)/4}
.param kk04={pi_/(2*a04_6)} ee04={kk04*(1-s04_6)}
.param m04={mu0*sqrt(r0*r4)*((2/k04-k04)*kk04-2/k04*ee04)}
.param k05={sqrt(4*r0*r5)/(r0+r5)}
.param a05_0=1 b05_0={sqrt(1-k05*k05)} s05_0={0.5*k05*k05}
.param a05_1={(a05_0+b05_0)/2} b05_1={sqrt(a05_0*b05_0)} s05_1={s05_0+1*(a05_0-b05_0)*(a05_0-b05_0)/4}
.param a05_2={(a05_1+b05_1)/2} b05_2={sqrt(a05_1*b05_1)} s05_2={s05_1+2*(a05_1-b05_1)*(a05_1-b05_1)/4}
.param a05_3={(a05_2+b05_2)/2} b05_3={sqrt(a05_2*b05_2)} s05_3={s05_2+4*(a05_2-b05_2)*(a05_2-b05_2)/4}
.param a05_4={(a05_3+b05_3)/2} b05_4={sqrt(a05_3*b05_3)} s05_4={s05_3+8*(a05_3-b05_3)*(a05_3-b05_3)/4}
.param a05_5={(a05_4+b05_4)/2} b05_5={sqrt(a05_4*b05_4)} s05_5={s05_4+16*(a05_4-b05_4)*(a05_4-b05_4)/4}
.param a05_6={(a05_5+b05_5)/2} b05_6={sqrt(a05_5*b05_5)} s05_6={s05_5+32*(a05_5-b05_5)*(a05_5-b05_5)/4}
.param kk05={pi_/(2*a05_6)} ee05={kk05*(1-s05_6)}
.param m05={mu0*sqrt(r0*r5)*((2/k05-k05)*kk05-2/k05*ee05)}
.param k12={sqrt(4*r1*r2)/(r1+r2)}
.param a12_0=1 b12_0={sqrt(1-k12*k12)} s12_0={0.5*k12*k12}
.param a12_1={(a12_0+b12_0)/2} b12_1={sqrt(a12_0*b12_0)} s12_1={s12_0+1*(a12_0-b12_0)*(a12_0-b12_0)/4}
.param a12_2={(a12_1+b12_1)/2} b12_2={sqrt(a12_1*b12_1)} s12_2={s12_1+2*(a12_1-b12_1)*(a12_1-b12_1)/4}
.param a12_3={(a12_2+b12_2)/2} b12_3={sqrt(a12_2*b12_2)} s12_3={s12_2+4*(a12_2-b12_2)*(a12_2-b12_2)/4}
.param a12_4={(a12_3+b12_3)/2} b12_4={sqrt(a12_3*b12_3)} s12_4={s12_3+8*(a12_3-b12_3)*(a12_3-b12_3)/4}
.param a12_5={(a12_4+b12_4)/2} b12_5={sqrt(a12_4*b12_4)} s12_5={s12_4+16*(a12_4-b12_4)*(a12_4-b12_4)/4}
.param a12_6={(a12_5+b12_5)/2} b12_6={sqrt(a12_5*b12_5)} s12_6={s12_5+32*(a12_5-b12_5)*(a12_5-b12_5)/4}
.param kk12={pi_/(2*a12_6)} ee12={kk12*(1-s12_6)}
.param m12={mu0*sqrt(r1*r2)*((2/k12-k12)*kk12-2/k12*ee12)}
.param k13={sqrt(4*r1*r3)/(r1+r3)}
.param a13_0=1 b13_0={sqrt(1-k13*k13)} s13_0={0.5*k13*k13}
.param a13_1={(a13_0+b13_0)/2} b13_1={sqrt(a13_0*b13_0)} s13_1={s13_0+1*(a13_0-b13_0)*(a13_0-b13_0)/4}
.param a13_2={(a13_1+b13_1)/2} b13_2={sqrt(a13_1*b13_1)} s13_2={s13_1+2*(a13_1-b13_1)*(a13_1-b13_1)/4}
.param a13_3={(a13_2+b13_2)/2} b13_3={sqrt(a13_2*b13_2)} s13_3={s13_2+4*(a13_2-b13_2)*(a13_2-b13_2)/4}
.param a13_4={(a13_3+b13_3)/2} b13_4={sqrt(a13_3*b13_3)} s13_4={s13_3+8*(a13_3-b13_3)*(a13_3-b13_3)/4}
.param a13_5={(a13_4+b13_4)/2} b13_5={sqrt(a13_4*b13_4)} s13_5={s13_4+16*(a13_4-b13_4)*(a13_4-b13_4)/4}
.param a13_6={(a13_5+b13_5)/2} b13_6={sqrt(a13_5*b13_5)} s13_6={s13_5+32*(a13_5-b13_5)*(a13_5-b13_5)/4}
.param kk13={pi_/(2*a13_6)} ee13={kk13*(1-s13_6)}
.param m13={mu0*sqrt(r1*r3)*((2/k13-k13)*kk13-2/k13*ee13)}
.param k14={sqrt(4*r1*r4)/(r1+r4)}
.param a14_0=1 b14_0={sqrt(1-k14*k14)} s14_0={0.5*k14*k14}
.param a14_1={(a14_0+b14_0)/2} b14_1={sqrt(a14_0*b14_0)} s14_1={s14_0+1*(a14_0-b14_0)*(a14_0-b14_0)/4}
.param a14_2={(a14_1+b14_1)/2} b14_2={sqrt(a14_1*b14_1)} s14_2={s14_1+2*(a14_1-b14_1)*(a14_1-b14_1)/4}
.param a14_3={(a14_2+b14_2)/2} b14_3={sqrt(a14_2*b14_2)} s14_3={s14_2+4*(a14_2-b14_2)*(a14_2-b14_2)/4}
.param a14_4={(a14_3+b14_3)/2} b14_4={sqrt(a14_3*b14_3)} s14_4={s14_3+8*(a14_3-b14_3)*(a14_3-b14_3)/4}
.param a14_5={(a14_4+b14_4)/2} b14_5={sqrt(a14_4*b14_4)} s14_5={s14_4+16*(a14_4-b14_4)*(a14_4-b14_4)/4}
.param a14_6={(a14_5+b14_5)/2} b14_6={sqrt(a14_5*b14_5)} s14_6={s14_5+32*(a14_5-b14_5)*(a14_5-b14_5)/4}
.param kk14={pi_/(2*a14_6)} ee14={kk14*(1-s14_6)}
.param m14={mu0*sqrt(r1*r4)*((2/k14-k14)*kk14-2/k14*ee14)}
.param k15={sqrt(4*r1*r5)/(r1+r5)}
.param a15_0=1 b15_0={sqrt(1-k15*k15)} s15_0={0.5*k15*k15}
.param a15_1={(a15_0+b15_0)/2} b15_1={sqrt(a15_0*b15_0)} s15_1={s15_0+1*(a15_0-b15_0)*(a15_0-b15_0)/4}
.param a15_2={(a15_1+b15_1)/2} b15_2={sqrt(a15_1*b15_1)} s15_2={s15_1+2*(a15_1-b15_1)*(a15_1-b15_1)/4}
.param a15_3={(a15_2+b15_2)/2} b15_3={sqrt(a15_2*b15_2)} s15_3={s15_2+4*(a15_2-b15_2)*(a15_2-b15_2)/4}
.param a15_4={(a15_3+b15_3)/2} b15_4={sqrt(a15_3*b15_3)} s15_4={s15_3+8*(a15_3-b15_3)*(a15_3-b15_3)/4}
.param a15_5={(a15_4+b15_4)/2} b15_5={sqrt(a15_4*b15_4)} s15_5={s15_4+16*(a15_4-b15_4)*(a15_4-b15_4)/4}
.param a15_6={(a15_5+b15_5)/2} b15_6={sqrt(a15_5*b15_5)} s15_6={s15_5+32*(a15_5-b15_5)*(a15_5-b15_5)/4}
.param kk15={pi_/(2*a15_6)} ee15={kk15*(1-s15_6)}
.param m15={mu0*sqrt(r1*r5)*((2/k15-k15)*kk15-2/k15*ee15)}
.param k23={sqrt(4*r2*r3)/(r2+r3)}
.param a23_0=1 b23_0={sqrt(1-k23*k23)} s23_0={0.5*k23*k23}
.param a23_1={(a23_0+b23_0)/2} b23_1={sqrt(a23_0*b23_0)} s23_1={s23_0+1*(a23_0-b23_0)*(a23_0-b23_0)/4}
.param a23_2={(a23_1+b23_1)/2} b23_2={sqrt(a23_1*b23_1)} s23_2={s23_1+2*(a23_1-b23_1)*(a23_1-b23_1)/4}
.param a23_3={(a23_2+b23_2)/2} b23_3={sqrt(a23_2*b23_2)} s23_3={s23_2+4*(a23_2-b23_2)*(a23_2-b23_2)/4}
.param a23_4={(a23_3+b23_3)/2} b23_4={sqrt(a23_3*b23_3)} s23_4={s23_3+8*(a23_3-b23_3)*(a23_3-b23_3)/4}
.param a23_5={(a23_4+b23_4)/2} b23_5={sqrt(a23_4*b23_4)} s23_5={s23_4+16*(a23_4-b23_4)*(a23_4-b23_4)/4}
.param a23_6={(a23_5+b23_5)/2} b23_6={sqrt(a23_5*b23_5)} s23_6={s23_5+32*(a23_5-b23_5)*(a23_5-b23_5)/4}
.param kk23={pi_/(2*a23_6)} ee23={kk23*(1-s23_6)}
.param m23={mu0*sqrt(r2*r3)*((2/k23-k23)*kk23-2/k23*ee23)}
.param k24={sqrt(4*r2*r4)/(r2+r4)}
.param a24_0=1 b24_0={sqrt(1-k24*k24)} s24_0={0.5*k24*k24}
.param a24_1={(a24_0+b24_0)/2} b24_1={sqrt(a24_0*b24_0)} s24_1={s24_0+1*(a24_0-b24_0)*(a24_0-b24_0)/4}
.param a24_2={(a24_1+b24_1)/2} b24_2={sqrt(a24_1*b24_1)} s24_2={s24_1+2*(a24_1-b24_1)*(a24_1-b24_1)/4}
.param a24_3={(a24_2+b24_2)/2} b24_3={sqrt(a24_2*b24_2)} s24_3={s24_2+4*(a24_2-b24_2)*(a24_2-b24_2)/4}
.param a24_4={(a24_3+b24_3)/2} b24_4={sqrt(a24_3*b24_3)} s24_4={s24_3+8*(a24_3-b24_3)*(a24_3-b24_3)/4}
.param a24_5={(a24_4+b24_4)/2} b24_5={sqrt(a24_4*b24_4)} s24_5={s24_4+16*(a24_4-b24_4)*(a24_4-b24_4)/4}
.param a24_6={(a24_5+b24_5)/2} b24_6={sqrt(a24_5*b24_5)} s24_6={s24_5+32*(a24_5-b24_5)*(a24_5-b24_5)/4}
.param kk24={pi_/(2*a24_6)} ee24={kk24*(1-s24_6)}
.param m24={mu0*sqrt(r2*r4)*((2/k24-k24)*kk24-2/k24*ee24)}
.param k25={sqrt(4*r2*r5)/(r2+r5)}
.param a25_0=1 b25_0={sqrt(1-k25*k25)} s25_0={0.5*k25*k25}
.param a25_1={(a25_0+b25_0)/2} b25_1={sqrt(a25_0*b25_0)} s25_1={s25_0+1*(a25_0-b25_0)*(a25_0-b25_0)/4}
.param a25_2={(a25_1+b25_1)/2} b25_2={sqrt(a25_1*b25_1)} s25_2={s25_1+2*(a25_1-b25_1)*(a25_1-b25_1)/4}
.param a25_3={(a25_2+b25_2)/2} b25_3={sqrt(a25_2*b25_2)} s25_3={s25_2+4*(a25_2-b25_2)*(a25_2-b25_2)/4}
.param a25_4={(a25_3+b25_3)/2} b25_4={sqrt(a25_3*b25_3)} s25_4={s25_3+8*(a25_3-b25_3)*(a25_3-b25_3)/4}
.param a25_5={(a25_4+b25_4)/2} b25_5={sqrt(a25_4*b25_4)} s25_5={s25_4+16*(a25_4-b25_4)*(a25_4-b25_4)/4}
.param a25_6={(a25_5+b25_5)/2} b25_6={sqrt(a25_5*b25_5)} s25_6={s25_5+32*(a25_5-b25_5)*(a25_5-b25_5)/4}
.param kk25={pi_/(2*a25_6)} ee25={kk25*(1-s25_6)}
.param m25={mu0*sqrt(r2*r5)*((2/k25-k25)*kk25-2/k25*ee25)}
.param k34={sqrt(4*r3*r4)/(r3+r4)}
.param a34_0=1 b34_0={sqrt(1-k34*k34)} s34_0={0.5*k34*k34}
.param a34_1={(a34_0+b34_0)/2} b34_1={sqrt(a34_0*b34_0)} s34_1={s34_0+1*(a34_0-b34_0)*(a34_0-b34_0)/4}
.param a34_2={(a34_1+b34_1)/2} b34_2={sqrt(a34_1*b34_1)} s34_2={s34_1+2*(a34_1-b34_1)*(a34_1-b34_1)/4}
.param a34_3={(a34_2+b34_2)/2} b34_3={sqrt(a34_2*b34_2)} s34_3={s34_2+4*(a34_2-b34_2)*(a34_2-b34_2)/4}
.param a34_4={(a34_3+b34_3)/2} b34_4={sqrt(a34_3*b34_3)} s34_4={s34_3+8*(a34_3-b34_3)*(a34_3-b34_3)/4}
.param a34_5={(a34_4+b34_4)/2} b34_5={sqrt(a34_4*b34_4)} s34_5={s34_4+16*(a34_4-b34_4)*(a34_4-b34_4)/4}
.param a34_6={(a34_5+b34_5)/2} b34_6={sqrt(a34_5*b34_5)} s34_6={s34_5+32*(a34_5-b34_5)*(a34_5-b34_5)/4}
.param kk34={pi_/(2*a34_6)} ee34={kk34*(1-s34_6)}
.param m34={mu0*sqrt(r3*r4)*((2/k34-k34)*kk34-2/k34*ee34)}
.param k35={sqrt(4*r3*r5)/(r3+r5)}
.param a35_0=1 b35_0={sqrt(1-k35*k35)} s35_0={0.5*k35*k35}
.param a35_1={(a35_0+b35_0)/2} b35_1={sqrt(a35_0*b35_0)} s35_1={s35_0+1*(a35_0-b35_0)*(a35_0-b35_0)/4}
.param a35_2={(a35_1+b35_1)/2} b35_2={sqrt(a35_1*b35_1)} s35_2={s35_1+2*(a35_1-b35_1)*(a35_1-b35_1)/4}
.param a35_3={(a35_2+b35_2)/2} b35_3={sqrt(a35_2*b35_2)} s35_3={s35_2+4*(a35_2-b35_2)*(a35_2-b35_2)/4}
.param a35_4={(a35_3+b35_3)/2} b35_4={sqrt(a35_3*b35_3)} s35_4={s35_3+8*(a35_3-b35_3)*(a35_3-b35_3)/4}
.param a35_5={(a35_4+b35_4)/2} b35_5={sqrt(a35_4*b35_4)} s35_5={s35_4+16*(a35_4-b35_4)*(a35_4-b35_4)/4}
.param a35_6={(a35_5+b35_5)/2} b35_6={sqrt(a35_5*b35_5)} s35_6={s35_5+32*(a35_5-b35_5)*(a35_5-b35_5)/4}
.param kk35={pi_/(2*a35_6)} ee35={kk35*(1-s35_6)}
.param m35={mu0*sqrt(r3*r5)*((2/k35-k35)*kk35-2/k35*ee35)}
.param k45={sqrt(4*r4*r5)/(r4+r5)}
.param a45_0=1 b45_0={sqrt(1-k45*k45)} s45_0={0.5*k45*k45}
.param a45_1={(a45_0+b45_0)/2} b45_1={sqrt(a45_0*b45_0)} s45_1={s45_0+1*(a45_0-b45_0)*(a45_0-b45_0)/4}
.param a45_2={(a45_1+b45_1)/2} b45_2={sqrt(a45_1*b45_1)} s45_2={s45_1+2*(a45_1-b45_1)*(a45_1-b45_1)/4}
.param a45_3={(a45_2+b45_2)/2} b45_3={sqrt(a45_2*b45_2)} s45_3={s45_2+4*(a45_2-b45_2)*(a45_2-b45_2)/4}
.param a45_4={(a45_3+b45_3)/2} b45_4={sqrt(a45_3*b45_3)} s45_4={s45_3+8*(a45_3-b45_3)*(a45_3-b45_3)/4}
.param a45_5={(a45_4+b45_4)/2} b45_5={sqrt(a45_4*b45_4)} s45_5={s45_4+16*(a45_4-b45_4)*(a45_4-b45_4)/4}
.param a45_6={(a45_5+b45_5)/2} b45_6={sqrt(a45_5*b45_5)} s45_6={s45_5+32*(a45_5-b45_5)*(a45_5-b45_5)/4}
.param kk45={pi_/(2*a45_6)} ee45={kk45*(1-s45_6)}
.param m45={mu0*sqrt(r4*r5)*((2/k45-k45)*kk45-2/k45*ee45)}
.param lshared={2*(f1*m01+f2*m02+f3*m03+f4*m04+f5*m05+f2*m12+f3*m13+f4*m14+f5*m15+f3*m23+f4*m24+f5*m25+f4*m34+f5*m35+f5*m45)}

* SKIN LADDER
.param rdc={rscale*rser*rsh2*track/wu}
.param rl1={rdc/0.0232166286}
.param rl2={rdc/0.03714660577}
.param rl3={rdc/0.05943456923}
.param rl4={rdc/0.09509531076}
.param rl5={rdc/0.1521524972}
.param rl6={rdc/0.2434439955}
.param rl7={rdc/0.3895103929}
.param ll1={rscale*mu0*track*0.03018161718*t2/2/(2*wu)*1e-6}
.param ll2={rscale*mu0*track*0.0482905875*t2/2/(2*wu)*1e-6}
.param ll3={rscale*mu0*track*0.07726493999*t2/2/(2*wu)*1e-6}
.param ll4={rscale*mu0*track*0.123623904*t2/2/(2*wu)*1e-6}
.param ll5={rscale*mu0*track*0.1977982464*t2/2/(2*wu)*1e-6}
.param ll6={rscale*mu0*track*0.3164771942*t2/2/(2*wu)*1e-6}
.param lint={ll1*0.9541057546+ll2*0.8829172513+ll3*0.7747559066+ll4*0.6163928219+ll5*0.4006312578+ll6*0.1517183462}
* lext is the series inductance of the leads and traces outside the IND outline.
.param lser={kself*l_own+kmutual*lshared-lint+lext}
.param nvia={pow(max(floor((wu-1+1.06)/1.96),1),2)}
.param bridge={(2+sqrt(2))*wu+2*su}
.param rx={max(rscale*rser*(n-1)*((rsh1-rsh2)*bridge/wu+2*rvia/nvia),1e-6)}
.param tcx={(n-1)*((rsh1*tcm1-rsh2*tcm2)*bridge/wu+2*rvia*tcm1/nvia)/max((n-1)*((rsh1-rsh2)*bridge/wu+2*rvia/nvia),1e-6)}

* TURN TO TURN AND CROSSOVER
.param c_couple={(0.03*wu/h2+0.83*t2/h2-0.07*pow(t2/h2,0.222))*pow(su/h2,-1.34)*eps_ox*1e-6}
.param gaps={oct*((n-1)*(du+2*wu+su)+(n-1)*(n-2)*(wu+su))}
.param cturns={(c_couple*gaps+(n-1)*eps_ox/(hx*1e-6)*1e-12*sqrt(2)*wu*wu)/(n*n)}

* OXIDE AND SUBSTRATE, HALF AT EACH LEAD
.param cox={eps_ox/(h2*1e-6)*1e-12*track*wu+1.4*pow(t2/h2,0.222)*eps_ox*1e-6*oct*(du+outer)}
.param footprint={track*wu/2*1e-12}
.param rad={oct*(outer+du)/2*1e-6/(2*pi_)} band={(outer-du)/2*1e-6}
.param c_geometric={min(2*pi_*pi_*eps_si*rad/ln(32*rad/band),4*sqrt(2*(sqrt(2)-1)*outer*outer*1e-12/pi_)*eps_si)/2}
.param repi={epi/(sig_epi*footprint)} cepi={eps_si*footprint/epi}
.param rbulk={eps_si/(sig_bulk*c_geometric)}

* SERIES BRANCH
Rl1 la x1 {rl1} tc1={tcm2}
Ll1 la m1 {ll1}
Rl2 m1 x1 {rl2} tc1={tcm2}
Ll2 m1 m2 {ll2}
Rl3 m2 x1 {rl3} tc1={tcm2}
Ll3 m2 m3 {ll3}
Rl4 m3 x1 {rl4} tc1={tcm2}
Ll4 m3 m4 {ll4}
Rl5 m4 x1 {rl5} tc1={tcm2}
Ll5 m4 m5 {ll5}
Rl6 m5 x1 {rl6} tc1={tcm2}
Ll6 m5 m6 {ll6}
Rl7 m6 x1 {rl7} tc1={tcm2}
Lser x1 x2 {lser}
Rx x2 lb {rx} tc1={tcx}
Cturns la lb {cturns}

* SHUNT TO THE SUBSTRATE
Cox_la la ox_la {csub*cox/2}
Repi_la ox_la epi_la {repi}
Cepi_la ox_la epi_la {cepi}
Rbulk_la epi_la sub {rbulk}
Cbulk_la epi_la sub {c_geometric}
Cox_lb lb ox_lb {csub*cox/2}
Repi_lb ox_lb epi_lb {repi}
Cepi_lb ox_lb epi_lb {cepi}
Rbulk_lb epi_lb sub {rbulk}
Cbulk_lb epi_lb sub {c_geometric}
.ends inductor2

* A straight TopMetal1 lead of length l beside its partner at the centre distance pitch, which
* carries the return current. Its oxide and substrate network sits at node a.
.subckt spiral_lead a b sub w=12u l=57u pitch=15u csub=1
.param mu0=1.256637061e-06 eps_ox=3.630217003e-11 eps_si=1.05364835e-10 pi_=3.141592654 gmd_k=0.2235 t1=2 h1=6.43 rsh1=0.018 epi=3.75e-06 sig_epi=5 sig_bulk=2 tcm1=0.0037
.param wu={w*1e6} lu={l*1e6} pu={pitch*1e6}
.param g1={gmd_k*(wu+t1)} q1={lu/g1} q2={lu/pu}
.param lself={2e-7*lu*1e-6*(ln(q1+sqrt(1+q1*q1))-sqrt(1+1/(q1*q1))+1/q1)}
.param lpair={2e-7*lu*1e-6*(ln(q2+sqrt(1+q2*q2))-sqrt(1+1/(q2*q2))+1/q2)}
.param cox={eps_ox/(h1*1e-6)*1e-12*lu*wu+2*1.4*pow(t1/h1,0.222)*eps_ox*1e-6*lu}
.param footprint={lu*wu*1e-12} c_geometric={pi_*eps_si*lu*1e-6/ln(4*lu/wu)}
R1 a x {rsh1*lu/wu} tc1={tcm1}
L1 x b {lself-lpair}
Cox a ox {csub*cox}
Repi ox epi {epi/(sig_epi*footprint)}
Cepi ox epi {eps_si*footprint/epi}
Rbulk epi sub {eps_si/(sig_bulk*c_geometric)}
Cbulk epi sub {c_geometric}
.ends spiral_lead

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {da4.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=RFIN}
C {lab_pin.sym} 80 0 2 0 {name=l2 lab=RFOUT}
C {lab_pin.sym} 0 -60 3 0 {name=l3 lab=VDD}
C {gnd.sym} 0 60 0 0 {name=l4 lab=GND}
C {vsource.sym} 200 300 0 0 {name=vsupply value=1.2}
C {lab_pin.sym} 200 270 0 0 {name=l5 lab=sup}
C {gnd.sym} 200 330 0 0 {name=l6 lab=GND}
C {ind.sym} 320 300 0 0 {name=llead value=1n}
C {lab_pin.sym} 320 270 0 0 {name=l7 lab=sup}
C {lab_pin.sym} 320 330 0 0 {name=l8 lab=lead}
C {res.sym} 440 300 0 0 {name=rlead value=0.1 m=1}
C {lab_pin.sym} 440 270 0 0 {name=l9 lab=lead}
C {lab_pin.sym} 440 330 0 0 {name=l10 lab=VDD}
C {vsource.sym} 560 300 0 0 {name=vsource value="dc 0 ac 2"}
C {lab_pin.sym} 560 270 0 0 {name=l11 lab=src}
C {gnd.sym} 560 330 0 0 {name=l12 lab=GND}
C {res.sym} 680 300 0 0 {name=rsource value=50 m=1}
C {lab_pin.sym} 680 270 0 0 {name=l13 lab=src}
C {lab_pin.sym} 680 330 0 0 {name=l14 lab=port1}
C {capa.sym} 800 300 0 0 {name=cblock1 value=1n m=1}
C {lab_pin.sym} 800 270 0 0 {name=l15 lab=port1}
C {lab_pin.sym} 800 330 0 0 {name=l16 lab=RFIN}
C {capa.sym} 920 300 0 0 {name=cblock2 value=1n m=1}
C {lab_pin.sym} 920 270 0 0 {name=l17 lab=RFOUT}
C {lab_pin.sym} 920 330 0 0 {name=l18 lab=port2}
C {res.sym} 1040 300 0 0 {name=rload value=50 m=1}
C {lab_pin.sym} 1040 270 0 0 {name=l19 lab=port2}
C {gnd.sym} 1040 330 0 0 {name=l20 lab=GND}
C {code.sym} -300 -200 0 0 {name=control only_toplevel=false value=".include build/cells/da4.spice
.include models/inductor2.lib"}

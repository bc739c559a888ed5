bowvane model block: noise of the blocks from a source-impedance sweep at rfin, 2.44 GHz
* the macro without its gate coil and pad, so that the noise parameters belong at the
* model's own input; the tank coil is noiseless here because the model keeps it outside

* zs = rs + j xs at 2.44 GHz: a lossless 10 nH and a series capacitor set xs
.param rs=50 xs=0 lx=10n
.param cx={1/(6.2831853*2.44g*(6.2831853*2.44g*lx - xs))}

vdd vdd 0 {vdd}

* pd held low through a kit inverter
vpdin pdin 0 {vdd}
xpd pdin 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

* gs held low through a kit inverter
vgsin gsin 0 {vdd}
xgs gsin 0 0 vdd vdd gs sky130_fd_sc_hd__inv_1

xmacro vdd 0 pd gs rfin tank rfout bowvane_macro
* inner nodes through zero-volt sources, so that a run drives and reads them as the deck's own
vg1 g1 xmacro.g1 0
vg2 g2 xmacro.g2 0
vvs4 vs4 xmacro.vs4 0
l2 tank l2m {l2}
rl2 l2m vdd {rl2} noisy=0

* source noiseless: its 290 K noise is added in the noise factor
vsource source 0 dc 0 ac 1
rsource source nr {rs} noisy=0
lsource nr nx {lx}
csource nx rfin {cx}
rdcpath rfin 0 1g noisy=0
cpadout rfout 0 150f
rload rfout 0 50 noisy=0

.control
set num_threads=1
echo "rs xs inoise" > model_noise.txt
foreach r 50 30 60 120
  foreach x 0 60 120 180
    alterparam rs=$r
    alterparam xs=$x
    reset
    noise v(rfout) vsource lin 1 2.44g 2.44g
    setplot noise1
    let inz = inoise_spectrum
    echo "$r $x $&inz" >> model_noise.txt
    destroy all
  end
end
.endc
.end

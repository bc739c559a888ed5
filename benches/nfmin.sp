bowvane minimum noise figure from a source-impedance sweep at 2.44 GHz
.include circuits/bowvane.spice
.include circuits/bowvane_macro.spice

* zs = rs + j xs at 2.44 GHz: a lossless 10 nH and a series capacitor set xs
.param rs=50 xs=0 lx=10n
.param cx={1/(6.2831853*2.44g*(6.2831853*2.44g*lx - xs))}

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* pd held low through a kit inverter
vpdin pdin 0 {vdd}
xpd pdin 0 0 vdrive vdrive pd sky130_fd_sc_hd__inv_1

* gs held low through a kit inverter
vgsin gsin 0 {vdd}
xgs gsin 0 0 vdrive vdrive gs sky130_fd_sc_hd__inv_1

* source noiseless, its 290 K noise added in the noise factor, as in the noise bench
vsource source 0 dc 0 ac 1
rsource source nr {rs} noisy=0
lsource nr nx {lx}
csource nx rfin {cx}
* dc path for the operating point, noiseless so that it takes nothing from the figure
rdcpath rfin 0 1g noisy=0
cpadin rfin 0 150f
xdut vdd 0 pd gs rfin rfout bowvane
cpadout rfout 0 150f
rload rfout 0 50 noisy=0

.control
set num_threads=1
echo "rs xs inoise" > nfmin.txt
foreach r 50 15 30 60 120
  foreach x 0 -60 -20 20 60
    alterparam rs=$r
    alterparam xs=$x
    reset
    noise v(rfout) vsource lin 1 2.44g 2.44g
    setplot noise1
    let inz = inoise_spectrum
    echo "$r $x $&inz" >> nfmin.txt
    destroy all
  end
end
.endc
.end

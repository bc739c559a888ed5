matched 6 db resistive pad at 290 k
.param k = 'pow(10, 6/20)'
.param rshunt = '50*(k+1)/(k-1)'
.param rseries = '50*(k*k-1)/(2*k)'
.option temp=16.85

.subckt pad a b
r1 a 0 {rshunt}
r2 a b {rseries}
r3 b 0 {rshunt}
.ends

* s-parameters between two 50 ohm ports
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
xsp p1 p2 pad
.csparam Rbase=50

* noise with a 50 ohm source and a noiseless 50 ohm load
vsource source 0 dc 0 ac 1
rsource source in 50 noisy=0
xnoise in out pad
rload out 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 996 0.1e9 20e9
wrs2p sp.s2p
noise v(out) vsource lin 9 2.40e9 2.48e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end

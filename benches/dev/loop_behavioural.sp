EGGTAP loop with behavioural blocks
* Development deck: PFD, pump, ring and divider as stand-ins with the plan's gains and signs.
* Run from a folder holding a .spiceinit with ngbehavior=hsa: ngspice -b loop_behavioural.sp

.param fref=50e6 ndiv=16 icp=16u rz=5.5k c1=64p c2=3p
.param kvco=-1.8e9 fnom=800e6 vlock=0.75 tlead=1n
.param tref0=5n

* reference, first edge 1 ns ahead of the first feedback edge
vref refa 0 pulse(0 1 {tref0} 50p 50p {0.5/fref-50p} {1/fref})

* ring phase in cycles, f falls as vctl rises
bfreq freq 0 v = max({fnom} + {kvco}*(v(vctl)-{vlock}), 1e8)
gphase 0 theta value = {v(freq)}
cphase theta 0 1
.ic v(theta)={ndiv - fnom*(tref0+tlead)}

* divider: rising edge each ndiv cycles
bdiv diva 0 v = (sin(2*pi*v(theta)/{ndiv}) > 0) ? 1 : 0

* PFD: two flip-flops with reset through a delay
abridge [refa diva] [refd divd] adc
.model adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
aup one refd zero rst upd upbd ffm
adn one divd zero rst dnd dnbd ffm
.model ffm d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
aone one onegen
azero zero zerogen
.model zerogen d_pulldown
.model onegen d_pullup
aand [upd dnd] rst andm
.model andm d_and(rise_delay=130p fall_delay=10p)
aout [upd dnd] [up dn] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

* pump: UP sinks, DN sources
gpump vctl 0 value = {icp}*(v(up) - v(dn))

* loop filter
rz vctl vz {rz}
cz vz 0 {c1}
cr vctl 0 {c2}
.ic v(vctl)={vlock} v(vz)={vlock}

.options method=trap
.tran 20p 2.6u 0 20p uic

.control
run
wrdata loop_behavioural.txt v(refa) v(diva) v(vctl) v(up) v(dn)
.endc
.end

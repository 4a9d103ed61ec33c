* kick: charge that each edge of test_en puts on the membrane, vmem held at 0.9 V

vdd vdd 0 {vdd}

* itest sink: four 2/4 NMOS units from a 0.5 uA reference, as in the bias mirror
iref vdd sink_ref 0.5u
xref sink_ref sink_ref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1 itest sink_ref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2 itest sink_ref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink3 itest sink_ref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink4 itest sink_ref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* no input: iin on 1 GOhm
rin iin 0 1g

* test_en from the sequencer through a kit buffer, on at 1 us and off at 2 us
vtest_drive test_drive 0 pwl(0 0 1u 0 1.0002u {vdd} 2u {vdd} 2.0002u 0)
xbuffer test_drive 0 0 vdd vdd test_en sky130_fd_sc_hd__buf_1

* vmem held by a source whose current is the charge into the membrane
vhold vmem 0 dc 0.9 ac 1

* the membrane's own supply current through a sense source
vsupply vdd membrane_supply dc 0
x1 membrane_supply 0 iin itest test_en vmem membrane

.control
set num_threads=1
save v(vdd) v(test_en) v(itest) v(iin) v(x1.test_dump) vhold#branch vsupply#branch

* membrane capacitance at 0.9 V from the holding source's current at 1 MHz
ac lin 1 1meg 1meg
let c_node = abs(imag(vhold#branch)) / (2 * pi * 1e6)
let c_node_pf = c_node * 1e12
set c_node_value = "$&c_node"
set c_node_pf_value = "$&c_node_pf"
if c_node_pf < 1.5 or c_node_pf > 2.5
  echo "kick: membrane capacitance $&c_node_pf pF"
  quit 1
end

tran 0.05n 2.7u 0 1n

* operating point while off
meas tran rail avg v(vdd) from=0.8u to=0.99u
meas tran itest_idle avg v(itest) from=0.8u to=0.99u
meas tran dump_idle avg v(x1.test_dump) from=0.8u to=0.99u
meas tran current_idle avg vhold#branch from=0.8u to=0.99u
meas tran supply_idle avg vsupply#branch from=0.8u to=0.99u
let diode_vsg = rail - itest_idle
if diode_vsg < 0.3 or diode_vsg > 1.0
  echo "kick: test diode at $&diode_vsg V of V_SG while off"
  quit 1
end
if dump_idle < 0.6 or dump_idle > 1.2
  echo "kick: dump node at $&dump_idle V while off"
  quit 1
end
if abs(current_idle) > 10n
  echo "kick: $&current_idle A into vmem while off"
  quit 1
end

* edges where test_en crosses half the rail
let half = rail / 2
meas tran on_edge when v(test_en)=$&half rise=1
meas tran off_edge when v(test_en)=$&half fall=1

* Each edge: the current just before it, the current once settled, and the charge
* from 5 ns before the edge to 500 ns after. The kick is what is left once an
* ideal step at the edge is taken out.
let on_pre_from = on_edge - 105n
let on_pre_to = on_edge - 5n
let on_post_from = on_edge + 500n
let on_post_to = on_edge + 600n
meas tran on_pre avg vhold#branch from=$&on_pre_from to=$&on_pre_to
meas tran on_post avg vhold#branch from=$&on_post_from to=$&on_post_to
meas tran on_charge integ vhold#branch from=$&on_pre_to to=$&on_post_from
let off_pre_from = off_edge - 105n
let off_pre_to = off_edge - 5n
let off_post_from = off_edge + 500n
let off_post_to = off_edge + 600n
meas tran off_pre avg vhold#branch from=$&off_pre_from to=$&off_pre_to
meas tran off_post avg vhold#branch from=$&off_post_from to=$&off_post_to
meas tran off_charge integ vhold#branch from=$&off_pre_to to=$&off_post_from

* the test current must be there while on, and gone after
let test_on_ua = on_post * 1e6
if test_on_ua < 1.5 or test_on_ua > 2.5
  echo "kick: $&test_on_ua uA into vmem while on"
  quit 1
end
if abs(off_post) > 10n
  echo "kick: $&off_post A into vmem after turn-off"
  quit 1
end

* vhold's branch current flows out of vmem, so charge into the membrane is positive
let on_excess = on_charge - on_pre * 5n - on_post * 500n
let off_excess = off_charge - off_pre * 5n - off_post * 500n
let kick_on = on_excess / $c_node_value * 1e3
let kick_off = off_excess / $c_node_value * 1e3
echo "c_node_pf = $c_node_pf_value"
echo "test_on_ua = $&test_on_ua"
let idle_supply_ua = supply_idle * 1e6
echo "idle_supply_ua = $&idle_supply_ua"
echo "kick_mv = $&kick_on"
echo "kick_mv = $&kick_off"
.endc
.end

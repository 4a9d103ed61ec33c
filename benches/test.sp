* test: test current into vmem from the membrane alone, vmem held at 0.8 V and at 1.2 V

vdd vdd 0 {vdd}

* itest sunk by 2 uA with 1 GOhm of output resistance
isink itest 0 2u
rsink itest 0 1g

* no input: iin on 1 GOhm
rin iin 0 1g

* test_en through a kit buffer
vtest_drive test_drive 0 dc {vdd}
xbuffer test_drive 0 0 vdd vdd test_en sky130_fd_sc_hd__buf_1

* vmem held through 1 kOhm
vhold hold_source 0 dc 0.8
rhold hold_source vmem 1k

x1 vdd 0 iin itest test_en vmem membrane

.control
set num_threads=1
save v(vdd) v(test_en) v(itest) v(vmem) v(x1.test_out) vhold#branch

* vhold's branch current flows out of vmem. The test current is taken as the
* change in that current when test_en goes high, so the input mirror's idle
* share from the 1 GOhm on iin drops out.
dc vhold 0.8 1.2 0.4
set on = "$curplot"
let on_current = vhold#branch
let on_test_en = v(test_en)
let on_itest = v(itest)
let on_out = v(x1.test_out)
alter vtest_drive dc=0
dc vhold 0.8 1.2 0.4
let off_current = vhold#branch
let test_current = ({$on}.on_current - off_current) * 1e6

* operating point while on
let rail = v(vdd)[0]
let diode_vsg = rail - {$on}.on_itest[0]
let enable_level = {$on}.on_test_en[0]
if enable_level < 0.9 * rail
  echo "test: test_en at $&enable_level V"
  quit 1
end
if diode_vsg < 0.3 or diode_vsg > 1.0
  echo "test: test diode at $&diode_vsg V of V_SG"
  quit 1
end
let copy_vsd_low = rail - {$on}.on_out[1]
if copy_vsd_low < 0.1
  echo "test: copy at $&copy_vsd_low V of V_SD with vmem at 1.2 V"
  quit 1
end

let at_low = test_current[0]
let at_high = test_current[1]
echo "test_current_ua = $&at_low"
echo "test_current_ua = $&at_high"
.endc
.end

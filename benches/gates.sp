* steady gate voltages of the regulator core at 0.1 and 10 mA

.param vdd=3.6 vref=0.6
.include ../cells/torrid_core.spice

* supply ramp and reference
vsupply VSUP 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply VSUP VIN 1
vreference VR 0 {vref}
rreference VR VREF 10k

* two cores on one supply, at 0.1 and at 10 mA
* The heavy load is a conductance, so it draws nothing before the output rises.
xl VIN 0 VOUTL VREF IBWCL BGOODL torrid_core
xcaplight VOUTL 0 cap_cmim w=258u l=258u
rlight VOUTL 0 12k
xh VIN 0 VOUTH VREF IBWCH BGOODH torrid_core
xcapheavy VOUTH 0 cap_cmim w=258u l=258u
rheavy VOUTH 0 12k
bheavy VOUTH 0 i = v(VOUTH)/121.2

.control
set num_threads=1
save v(VOUTL) v(VOUTH)
echo "running the 50 us start-up transient"
tran 20n 50u

* list every MOS device with its voltages at the last time point
* gate_voltage.py reads this table, so a device added to any block is covered with no
* change here. The simulator cuts names to 21 characters, which keeps the device name
* under these short instance names.
show n : vgs vds > gate_table.txt
meas tran vout_light_v find v(VOUTL) at=49.9u
meas tran vout_heavy_v find v(VOUTH) at=49.9u
.endc
.end

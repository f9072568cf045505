kunslicer operating-point headroom of the preamplifier and the trim DAC
.include netlist/kunslicer.spice
.include bench/harness.inc
.options method=gear reltol=1e-4

* trim bits as vdd times 0 or 1, set for each code by alter; search low
etrim0 trim0 0 vdd 0 0
etrim1 trim1 0 vdd 0 0
etrim2 trim2 0 vdd 0 0
etrim3 trim3 0 vdd 0 0
etrim4 trim4 0 vdd 0 0
etrim5 trim5 0 vdd 0 0
vsearch search 0 0

* both inputs at vcm, clock low; the small signal gives gain and bandwidth at code 31
vsrcp srcp 0 dc {vcm} ac 0.5
vsrcn srcn 0 dc {vcm} ac 0.5 180
vclk clk_src 0 0

* The SR latch is bistable with the clock low; hold q low so that the operating point does not
* settle half-way. It has no bearing on the preamplifier or the DAC.
.nodeset v(q)=0 v(qb)={vdd}

.control
* held devices first, then the switches and inverters, which run in triode by design
set held_preamp = ( xmin_p xmin_n xmcas_p xmcas_n xmtail xmref xmrep xmsplit xmnbias )
set held_preamp_p = ( xmpdiode xmpout xmbleed_p xmbleed_n )
set held_dac = ( xmsrc0 xmsrc1 xmsrc2 xmsrc3 xmsrc4 xmsrc5 xmsrch )
set switch_dac = ( xmon0 xmoff0 xmin0 xmon1 xmoff1 xmin1 xmon2 xmoff2 xmin2 xmon3 xmoff3 xmin3 xmon4 xmoff4 xmin4 xmon5 xmoff5 xmin5 xmonh xmoffh xminh )
set switch_dac_p = ( xmip0 xmip1 xmip2 xmip3 xmip4 xmip5 xmiph )

set margin = 1000
foreach code 0 31 63
  let rest = $code
  foreach bit_index 0 1 2 3 4 5
    let bit = rest - 2 * floor(rest / 2)
    alter etrim$bit_index gain = $&bit
    let rest = floor(rest / 2)
  end
  op

  foreach device $held_preamp
    let vds = @n.xdut.xpreamp.{$device}.nsg13_lv_nmos[vds]
    let vdss = @n.xdut.xpreamp.{$device}.nsg13_lv_nmos[vdss]
    let vsat = @n.xdut.xpreamp.{$device}.nsg13_lv_nmos[vsat]
    echo "headroom preamp $device $code held $&vds $&vdss $&vsat"
    if vsat * 1e3 < $margin
      let margin = vsat * 1e3
      set margin = "$&margin"
    end
  end
  foreach device $held_preamp_p
    let vds = @n.xdut.xpreamp.{$device}.nsg13_lv_pmos[vds]
    let vdss = @n.xdut.xpreamp.{$device}.nsg13_lv_pmos[vdss]
    let vsat = @n.xdut.xpreamp.{$device}.nsg13_lv_pmos[vsat]
    echo "headroom preamp $device $code held $&vds $&vdss $&vsat"
    if vsat * 1e3 < $margin
      let margin = vsat * 1e3
      set margin = "$&margin"
    end
  end
  foreach device $held_dac
    let vds = @n.xdut.xtrim.{$device}.nsg13_lv_nmos[vds]
    let vdss = @n.xdut.xtrim.{$device}.nsg13_lv_nmos[vdss]
    let vsat = @n.xdut.xtrim.{$device}.nsg13_lv_nmos[vsat]
    echo "headroom trimdac $device $code held $&vds $&vdss $&vsat"
    if vsat * 1e3 < $margin
      let margin = vsat * 1e3
      set margin = "$&margin"
    end
  end
  foreach device $switch_dac
    let vds = @n.xdut.xtrim.{$device}.nsg13_lv_nmos[vds]
    let vdss = @n.xdut.xtrim.{$device}.nsg13_lv_nmos[vdss]
    let vsat = @n.xdut.xtrim.{$device}.nsg13_lv_nmos[vsat]
    echo "headroom trimdac $device $code switch $&vds $&vdss $&vsat"
  end
  foreach device $switch_dac_p
    let vds = @n.xdut.xtrim.{$device}.nsg13_lv_pmos[vds]
    let vdss = @n.xdut.xtrim.{$device}.nsg13_lv_pmos[vdss]
    let vsat = @n.xdut.xtrim.{$device}.nsg13_lv_pmos[vsat]
    echo "headroom trimdac $device $code switch $&vds $&vdss $&vsat"
  end

  let out_cm = (v(xdut.outp) + v(xdut.outn)) / 2
  let tail = v(xdut.xpreamp.tail)
  let casc = v(xdut.xpreamp.casc)
  echo "nodes $code $&out_cm $&tail $&casc"
  if $code = 31
    set out_cm_31 = "$&out_cm"
    ac dec 50 1meg 100g
    let response = mag(v(xdut.outp) - v(xdut.outn))
    let gain = response[0]
    set gain = "$&gain"
    let corner_level = gain / sqrt(2)
    meas ac bandwidth when response = corner_level fall = 1
    let bandwidth_ghz = bandwidth / 1e9
    set bandwidth_ghz = "$&bandwidth_ghz"
  end
  destroy all
end
echo "margin_mv = $margin"
echo "gain = $gain"
echo "bandwidth_ghz = $bandwidth_ghz"
echo "out_cm = $out_cm_31"
.endc
.end

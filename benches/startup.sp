Bias start-up after a supply ramp from zero and from a held-off core

.param mode=0
.options method=gear reltol=1e-4

* RAMPED SUPPLY
vramp supply_ramp 0 PWL(0 0 2u {vdd})
rramp supply_ramp vdd_ramp 10
vfast_ramp fast_ramp 0 PWL(0 0 2u {mode*vdd})
xramp vdd_ramp 0 fast_ramp vbn_ramp vbnc_ramp vbp_ramp vbpc_ramp vcm_ramp bias

* OTA GATE LOADS, RAMPED SUPPLY
xnload_ramp nsource_ramp vbn_ramp 0 0 sg13_hv_nmos w=240u l=2u ng=60
xncload_ramp vdd_ramp vbnc_ramp nsource_ramp 0 sg13_hv_nmos w=240u l=0.5u ng=60
xpload_ramp psource_ramp vbp_ramp vdd_ramp vdd_ramp sg13_hv_pmos w=480u l=2u ng=40
xpcload_ramp 0 vbpc_ramp psource_ramp vdd_ramp sg13_hv_pmos w=480u l=0.5u ng=40
xcvcm_ramp vcm_ramp 0 cap_cmim w=36.5u l=36.5u

* PROBE UNITS, RAMPED SUPPLY
xnprobe_ramp ntap_ramp vbn_ramp 0 0 sg13_hv_nmos w=4u l=2u ng=1
xncprobe_ramp ndrain_ramp vbnc_ramp ntap_ramp 0 sg13_hv_nmos w=4u l=0.5u ng=1
vnprobe_ramp vdd_ramp ndrain_ramp 0
xpprobe_ramp ptap_ramp vbp_ramp vdd_ramp vdd_ramp sg13_hv_pmos w=12u l=2u ng=1
xpcprobe_ramp pdrain_ramp vbpc_ramp ptap_ramp vdd_ramp sg13_hv_pmos w=12u l=0.5u ng=1
vpprobe_ramp pdrain_ramp 0 0

* STEADY SUPPLY, CORE HELD OFF
vheld supply_held 0 {vdd}
rheld supply_held vdd_held 10
vfast_held fast_held 0 {mode*vdd}
xheld vdd_held 0 fast_held vbn_held vbnc_held vbp_held vbpc_held vcm_held bias
* Hold the output lines as well as the core. With the core nodes alone the
* initial point does not converge, and ngspice then falls back to a transient
* operating point that ignores .ic and starts the core running.
.ic v(xheld.ncore)=0 v(xheld.rsource)=0 v(xheld.pcore)={vdd}
.ic v(vbn_held)=0 v(vbnc_held)=0 v(vbp_held)={vdd} v(vbpc_held)={vdd}

* OTA GATE LOADS, STEADY SUPPLY
xnload_held nsource_held vbn_held 0 0 sg13_hv_nmos w=240u l=2u ng=60
xncload_held vdd_held vbnc_held nsource_held 0 sg13_hv_nmos w=240u l=0.5u ng=60
xpload_held psource_held vbp_held vdd_held vdd_held sg13_hv_pmos w=480u l=2u ng=40
xpcload_held 0 vbpc_held psource_held vdd_held sg13_hv_pmos w=480u l=0.5u ng=40
xcvcm_held vcm_held 0 cap_cmim w=36.5u l=36.5u

* PROBE UNITS, STEADY SUPPLY
xnprobe_held ntap_held vbn_held 0 0 sg13_hv_nmos w=4u l=2u ng=1
xncprobe_held ndrain_held vbnc_held ntap_held 0 sg13_hv_nmos w=4u l=0.5u ng=1
vnprobe_held vdd_held ndrain_held 0
xpprobe_held ptap_held vbp_held vdd_held vdd_held sg13_hv_pmos w=12u l=2u ng=1
xpcprobe_held pdrain_held vbpc_held ptap_held vdd_held sg13_hv_pmos w=12u l=0.5u ng=1
vpprobe_held pdrain_held 0 0

.control
set tend = 40u
let worst = 0
let failed = 0

* BOTH MODES
foreach fastmode 0 1
  alterparam mode = $fastmode
  reset
  save i(vnprobe_ramp) i(vpprobe_ramp) i(vnprobe_held) i(vpprobe_held)
  tran 20n $tend 0 50n

  * The nominal current is the larger end value of the two copies, so a copy
  * that never starts is judged against the one that did. If neither starts,
  * a nominal below 1 uA fails the run.
  foreach probe n p
    let nominal = abs(i(v{$probe}probe_ramp)[length(time) - 1])
    let held_end = abs(i(v{$probe}probe_held)[length(time) - 1])
    if held_end > nominal
      let nominal = held_end
    end

    if nominal < 1e-6
      echo "startup: fast=$fastmode, $probe probe ends at $&nominal A in both cases"
      let failed = 1
    else
      foreach case ramp held
        let error = abs(abs(i(v{$probe}probe_{$case})) / nominal - 1)
        let outside = error gt 0.02
        let last = vecmax(outside * vector(length(time)))
        if error[0] < 0.95
          echo "startup: fast=$fastmode, $probe probe, $case case does not start from zero current"
          let failed = 1
        else
          if last > length(time) - 2
            echo "startup: fast=$fastmode, $probe probe, $case case ends outside the 2% band"
            let failed = 1
          else
            * last exit from the band, interpolated
            let before = error[last]
            let after = error[last + 1]
            let settle = time[last] + (time[last + 1] - time[last]) * (before - 0.02) / (before - after)
            let settle_us = settle * 1e6
            echo "startup: fast=$fastmode, $probe probe, $case case settles at $&settle_us us"
            if settle_us > worst
              let worst = settle_us
            end
          end
        end
      end
    end
  end
end

if failed = 0
  echo "settle_us = $&worst"
end

* RUN STATISTICS
* elapsed time of the whole deck
rusage totalcputime
.endc

.end

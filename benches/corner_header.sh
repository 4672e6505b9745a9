#!/usr/bin/env bash
# Writes the model header of one corner for block testbenches run outside signoff.
set -euo pipefail
corner=${1:?corner}
kit=${PDK_ROOT:?PDK_ROOT}/sky130A/libs.tech/combined

case $corner in
  tt)      fet=tt; rc=nom;  lib=res_typical__cap_typical; temp=27;  vdd=1.8 ;;
  ss_hot)  fet=ss; rc=high; lib=res_high__cap_high;       temp=125; vdd=1.71 ;;
  ff_cold) fet=ff; rc=low;  lib=res_low__cap_low;         temp=-40; vdd=1.89 ;;
  ss_cold) fet=ss; rc=high; lib=res_high__cap_high;       temp=-40; vdd=1.71 ;;
  ff_hot)  fet=ff; rc=low;  lib=res_low__cap_low;         temp=125; vdd=1.71 ;;
  cold_high_rc) fet=tt; rc=high; lib=res_high__cap_high; temp=-40; vdd=1.8 ;;
  hot_low_rc)   fet=tt; rc=low;  lib=res_low__cap_low;   temp=125; vdd=1.8 ;;
  *) echo "unknown corner $corner" >&2; exit 1 ;;
esac

cat <<HEADER
* $corner
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $kit/continuous/parameters_fet_$fet.spice
.include $kit/continuous/parameters_res_$rc.spice
.include $kit/continuous/parameters_cap_$rc.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_fet.spice
.include $kit/continuous/models_bjt.spice
.include $kit/continuous/models_diodes.spice
.include $kit/continuous/models_resistors.spice
.include $kit/continuous/models_capacitors.spice
.include $kit/corners/$fet.spice
.include $kit/corners/$fet/specialized_cells.spice
.include $kit/rescap/$lib.spice
.include $kit/rescap/${lib}__lin.spice
.include ${PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option seed=1
.temp $temp
.param vdd=$vdd
HEADER

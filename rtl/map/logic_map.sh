#!/usr/bin/env bash
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/../.." && pwd)
OUT=${LOGIC_MAP_OUT:-$ROOT/build/logic-map}
: "${FLOW_HOME:?FLOW_HOME is not set: the ASAP7 platform is under \$FLOW_HOME/platforms/asap7}"
PLATFORM=$FLOW_HOME/platforms/asap7
LIB_DIR=$PLATFORM/lib/NLDM

# SLOW CORNER: RVT, SS, 0.63 V, 100 C
LIBS=(asap7sc7p5t_AO_RVT_SS_nldm_211120 asap7sc7p5t_INVBUF_RVT_SS_nldm_220122
      asap7sc7p5t_OA_RVT_SS_nldm_211120 asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120
      asap7sc7p5t_SEQ_RVT_SS_nldm_220123)
SEQ_LIB=$OUT/lib/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib
DONT_USE='-dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* -dont_use SDF* -dont_use ICG*'

mkdir -p "$OUT/lib"
lib_args=()
for name in "${LIBS[@]}"; do
  lib=$OUT/lib/$name.lib
  if [ ! -s "$lib" ]; then
    if [ -f "$LIB_DIR/$name.lib.gz" ]; then zcat "$LIB_DIR/$name.lib.gz" > "$lib"
    else cp "$LIB_DIR/$name.lib" "$lib"; fi
  fi
  lib_args+=(-liberty "$lib")
done

# MAPPING: generic synthesis with Booth multipliers, the slow library's flip-flops, then ABC
# against the rclk period with its buffering and sizing
printf 'set_driving_cell BUFx2_ASAP7_75t_R\nset_load 3.898\n' > "$OUT/abc.constr"
yosys -q -l "$OUT/yosys.log" -p "
  read_slang --top kokinj_logic $(ls "$ROOT"/rtl/*.sv | tr '\n' ' ')
  synth -top kokinj_logic -flatten -booth
  rename -wire
  opt -purge
  dfflibmap -liberty $SEQ_LIB $DONT_USE
  opt
  setundef -zero
  abc -script $FLOW_HOME/scripts/abc_speed.script -constr $OUT/abc.constr -D 4000 ${lib_args[*]} $DONT_USE
  splitnets
  opt_clean -purge
  hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L
  tee -q -o $OUT/stat.txt stat ${lib_args[*]}
  write_verilog -noattr -noexpr $OUT/kokinj_logic.v"

# TIMING
LOGIC_MAP_OUT=$OUT sta -no_init -no_splash -exit "$ROOT/rtl/map/timing.tcl" 2>&1 |
  grep -v '^Warning' | tee "$OUT/timing.txt"

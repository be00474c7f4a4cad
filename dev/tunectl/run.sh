#!/bin/bash
# run.sh: dev benches of rtl/tunectl.sv, from any folder; build output in build/dev_tunectl/.
#   run.sh tb      the self-checking Icarus bench dev/tunectl/tb_tunectl.sv
#   run.sh cosim   ngspice -b on cosim.sp and cosim_clamp.sp (tunectl in d_cosim)
#   run.sh synth   Yosys generic synthesis (read_slang), cell count, latches
#   run.sh         all three
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
b=$root/build/dev_tunectl
mkdir -p "$b"
rtl="$root/rtl/tunectl.sv"
what=${1:-all}

if [[ $what == tb || $what == all ]]; then
  iverilog -g2012 -o "$b/tb_tunectl.vvp" "$rtl" "$root/dev/tunectl/tb_tunectl.sv"
  vvp -n "$b/tb_tunectl.vvp" | tee "$b/tb_tunectl.log"
fi
if [[ $what == cosim || $what == all ]]; then
  iverilog -g2012 -o "$b/tunectl_cosim" "$rtl" "$root/rtl/tunectl_cosim.sv"
  iverilog -g2012 -Ptunectl_cosim.CODE_MIN=40 -Ptunectl_cosim.CODE_MAX=400 \
    -o "$b/tunectl_cosim_clamp" "$rtl" "$root/rtl/tunectl_cosim.sv"
  for d in cosim cosim_clamp; do
    TIMEFORMAT="$d: ngspice process %U s user + %S s system CPU, %R s wall"
    time { (cd "$b" && ngspice -b "$root/dev/tunectl/$d.sp" > "$d.log" 2>&1) || { cat "$b/$d.log"; exit 1; }; }
    grep -E "RESULT|Total analysis time|Total elapsed|CPU time|rror|time reversal" "$b/$d.log" || true
    if grep -qiE "error|time reversal" "$b/$d.log"; then echo "FAIL $d: errors in $b/$d.log"; exit 1; fi
  done
fi
if [[ $what == synth || $what == all ]]; then
  yosys -p "read_slang $rtl; synth -top tunectl; stat" > "$b/synth.log" 2>&1
  sed -n '/^3. Printing/,$p' "$b/synth.log" | grep -E '\$_|cells'
  if grep -q 'DLATCH' "$b/synth.log" && sed -n '/^3. Printing/,$p' "$b/synth.log" | grep -q DLATCH; then
    echo "FAIL synth: latch"; exit 1; fi
fi

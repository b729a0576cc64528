#!/bin/sh
# Seconds per simulated nanosecond of the extracted ring at tt. Run `signoff extract signoff/tripler.toml ring` first.
set -e
cd "$(dirname "$0")/.."
netlist=build/extracted/ring.spice
test -s "$netlist" || { echo "no extracted ring in $netlist" >&2; exit 1; }
out=build/ring_speed
mkdir -p "$out"
printf 'set num_threads=1\n' > "$out/.spiceinit"

# Two lengths of one transient, so that the model load cancels in the difference.
for length in 50 250; do
  cat > "$out/ring_$length.sp" <<DECK
ring speed, $length ns
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PWD/$netlist
Vvdd vdd 0 1.8
Vvss vss 0 0
Ven en 0 pwl(0 0 3n 0 3.05n 1.8)
Icore vdd core pwl(0 0 3n 0 3.05n 250u)
Cload_a stage3_a vss 2f
Cload_b stage3_b vss 2f
xring vdd vss en core stage1_a stage1_b stage3_a stage3_b ring
.control
tran 5p ${length}n 0 10p
.endc
.end
DECK
  start=$(date +%s.%N)
  (cd "$out" && ngspice -b "ring_$length.sp" > "ring_$length.log" 2>&1)
  end=$(date +%s.%N)
  echo "$length $(echo "$end - $start" | bc)"
done > "$out/times.txt"

devices=$(grep -c '^X' "$netlist")
capacitors=$(grep -c '^C' "$netlist")
awk -v devices="$devices" -v capacitors="$capacitors" '
  NR == 1 { short_ns = $1; short_s = $2 }
  NR == 2 { per_ns = ($2 - short_s) / ($1 - short_ns)
            printf "transistors %d, capacitors %d\n", devices, capacitors
            printf "%d ns in %.2f s, %d ns in %.2f s\n", short_ns, short_s, $1, $2
            printf "%.4f s per simulated ns, model load and set-up %.2f s\n", per_ns, short_s - per_ns * short_ns }
' "$out/times.txt"

#!/bin/sh
set -e
cd "$(dirname "$0")"
mkdir -p out

# "run.sh check" reruns every deck with a 1 ps maximum step to confirm the tolerances.
define=""
if [ "$1" = check ]; then
    define="-D tmax=1p"
fi

for deck in skew_tt skew_ss energy_tt; do
    ngspice -b $define -o out/$deck.log $deck.sp >/dev/null 2>&1 || {
        echo "$deck failed, see studies/issue5/out/$deck.log" >&2
        exit 1
    }
    if grep -qi "error" out/$deck.log; then
        echo "$deck reported errors, see studies/issue5/out/$deck.log" >&2
        exit 1
    fi
done

# OUTPUT SKEW
echo "output skew (ps), skew = A_N pin minus A pin, output = X minus X_N"
printf "%-6s %-7s %-5s %9s %9s\n" corner shift edge pin output
cat out/skew_tt.log out/skew_ss.log | awk '$1 == "issue5" && $2 == "skew" {
    printf "%-6s %-7s %-5s %9.1f %9.1f\n", $3, $4, $5, $6 * 1e12, $7 * 1e12 }'

# 50% CROSSINGS
# Every node must cross once per edge. More than one time on a line is a glitch.
echo
echo "50% crossings (ps)"
for file in out/skew_*.txt; do
    awk -v name="$(basename "$file" .txt)" '
        NR == 1 { half = $4 / 2; split("a a_n q qn x x_n", node, " ") }
        {
            window = ($1 < 3.5e-9) ? 1 : 2
            for (i = 1; i <= 6; i++) {
                value = $(2 * i)
                if (NR > 1 && (previous[i] - half) * (value - half) < 0)
                    list[window, i] = list[window, i] sprintf(" %.1f", (time + (half - previous[i]) * ($1 - time) / (value - previous[i])) * 1e12)
                previous[i] = value
            }
            time = $1
        }
        END {
            for (w = 1; w <= 2; w++) {
                line = sprintf("%-18s %-4s", name, (w == 1) ? "rise" : "fall")
                for (i = 1; i <= 6; i++) line = line sprintf("  %s:%s", node[i], list[w, i])
                print line
            }
        }' "$file"
done

# INPUT ENERGY
echo
echo "energy bench, tt (charge in fC, energy in fJ)"
awk '$1 == "issue5" && $2 == "energy" {
    line = sprintf("%-5s %-7s", $3, $4)
    for (i = 5; i < NF; i += 2) line = line sprintf(" %s %.2f", $i, $(i + 1) * 1e15)
    print line }' out/energy_tt.log

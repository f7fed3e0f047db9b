#!/bin/sh
# Sequencer testbench in Icarus: compiles, runs in the folder given, and prints its figures
set -u

folder=${1:?usage: benches/logic_bench.sh FOLDER}
mkdir -p "$folder" || exit 1

if ! iverilog -g2012 -Wall -s logic_bench -o "$folder/logic_bench.vvp" \
        rtl/*.sv model/lucentblock_model.sv benches/logic_bench.sv > "$folder/compile.log" 2>&1; then
    cat "$folder/compile.log"
    echo "logic bench: iverilog failed, see $folder/compile.log" >&2
    exit 1
fi

if ! vvp -n "$folder/logic_bench.vvp" > "$folder/logic_bench.log" 2>&1; then
    cat "$folder/logic_bench.log"
    echo "logic bench: vvp failed, see $folder/logic_bench.log" >&2
    exit 1
fi
cat "$folder/logic_bench.log"

# Each figure exactly once, as a whole number
for figure in failures unknown_outputs; do
    count=$(grep -c "^$figure = [0-9][0-9]*\$" "$folder/logic_bench.log")
    if [ "$count" -ne 1 ]; then
        echo "logic bench: '$figure = N' printed $count times, once expected" >&2
        exit 1
    fi
done

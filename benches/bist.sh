#!/usr/bin/env bash
# runs from the project's root; logs go to $SIGNOFF_DIR, else to the folder given, else build/bist
set -u

out=${SIGNOFF_DIR:-${1:-build/bist}}
mkdir -p "$out" || exit 1
sources=(rtl/gavsa_bist_tb.sv rtl/gavsa_model.sv rtl/gavsa_bist.sv)

for tool in iverilog vvp timeout; do
  command -v "$tool" >/dev/null || { echo "bist.sh: $tool not found" >&2; exit 1; }
done

# case name, then the bench's parameters
cases=(
  "good_slow T_ACCESS=3.5 RUNS=2"
  "good_fast T_ACCESS=0.65"
  "stuck0_word5_bit2 STUCK_EN=1 STUCK_ADDR=5 STUCK_BIT=2 STUCK_VALUE=0"
  "stuck1_word42_bit0 STUCK_EN=1 STUCK_ADDR=42 STUCK_BIT=0 STUCK_VALUE=1"
  "stuck0_word63_bit1 STUCK_EN=1 STUCK_ADDR=63 STUCK_BIT=1 STUCK_VALUE=0 T_ACCESS=0.65"
  "stuck1_word10_bit3 STUCK_EN=1 STUCK_ADDR=10 STUCK_BIT=3 STUCK_VALUE=1"
  "stuck1_word27_bits3_1 STUCK_EN=1 STUCK_ADDR=27 STUCK_BIT=3 STUCK_BIT2=1 STUCK_VALUE=1"
  "flip_last_read_bit2 FLIP_READ=383 FLIP_BIT=2"
  "reset_in_run ABORT_AT=300 T_ACCESS=0.65"
)

: >"$out/cases.txt"
mismatches=0
unknown=0
for entry in "${cases[@]}"; do
  read -r name settings <<<"$entry"
  params=()
  for setting in $settings; do
    params+=("-Pgavsa_bist_tb.$setting")
  done

  if ! iverilog -g2012 -s gavsa_bist_tb "${params[@]}" -o "$out/$name.vvp" "${sources[@]}" >"$out/$name.compile.log" 2>&1; then
    echo "bist.sh: $name does not compile, see $out/$name.compile.log" >&2
    exit 1
  fi
  if ! timeout 600 vvp -n "$out/$name.vvp" >"$out/$name.log" 2>&1; then
    echo "bist.sh: $name did not finish, see $out/$name.log" >&2
    exit 1
  fi

  summary=$(grep -E '^summary ' "$out/$name.log")
  if [[ $(grep -c '^summary ' "$out/$name.log") -ne 1 || ! $summary =~ ^summary\ mismatches=([0-9]+)\ unknown_outputs=([0-9]+)$ ]]; then
    echo "bist.sh: $name has no readable summary line, see $out/$name.log" >&2
    exit 1
  fi
  echo "$name: mismatches ${BASH_REMATCH[1]}, unknown output bits ${BASH_REMATCH[2]}" >>"$out/cases.txt"
  mismatches=$((mismatches + BASH_REMATCH[1]))
  unknown=$((unknown + BASH_REMATCH[2]))
done

echo "mismatches = $mismatches"
echo "unknown_outputs = $unknown"

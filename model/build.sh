#!/usr/bin/env bash
# ============================================================================
# build.sh  Build the Cedrin model runner with Verilator
# ============================================================================
#
# Usage: model/build.sh OUTDIR
# The result is OUTDIR/cedrin_model, with the Verilator log in
# OUTDIR/build.log.

set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 OUTDIR" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
outdir=$(cd "$1" && pwd)

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------
# The logic's list is read from rtl/rtl.mk, so the two builds cannot drift.

rtl_sources=$(cd "$root" && make -s --no-print-directory -f rtl/rtl.mk \
  -f <(printf 'print-rtl-sources:\n\t@echo $(RTL_SOURCES)\n') print-rtl-sources)
if [ -z "$rtl_sources" ]; then
  echo "$0: no RTL_SOURCES in rtl/rtl.mk" >&2
  exit 1
fi

sources=()
for source in $rtl_sources; do
  sources+=("$root/$source")
done
sources+=("$root/model/cedrin_plant.sv" "$root/model/cedrin_model.sv" "$root/model/cpu_time.cpp")

for source in "${sources[@]}"; do
  if [ ! -f "$source" ]; then
    echo "$0: missing source $source" >&2
    exit 1
  fi
done

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
# Lint warnings stay warnings, as in the logic's own build; errors stop it.
# Every delay in the plant is non-zero at run time.

rm -rf "$outdir/obj" "$outdir/cedrin_model"
if ! verilator --binary --timing --no-sched-zero-delay -O2 -Wno-fatal \
     --top-module cedrin_model -Mdir "$outdir/obj" -o cedrin_model \
     -CFLAGS -O2 "${sources[@]}" > "$outdir/build.log" 2>&1; then
  echo "$0: verilator failed, see $outdir/build.log" >&2
  grep -E '%Error' "$outdir/build.log" | head -n 20 >&2 || tail -n 20 "$outdir/build.log" >&2
  exit 1
fi

if [ ! -x "$outdir/obj/cedrin_model" ]; then
  echo "$0: no binary in $outdir/obj" >&2
  exit 1
fi
cp "$outdir/obj/cedrin_model" "$outdir/cedrin_model"
echo "built $outdir/cedrin_model"

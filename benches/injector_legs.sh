#!/bin/sh
# Self-test runs with the injector's source and sink legs 1 % apart, each way, at
# slow-cold and fast-cold silicon, at code 24, printing the line common mode and
# the flags (design review, the injector legs' mismatch into the centre tap).
# Each case is a copy of the project in build/legs with one kind of strip drawn
# 1 % longer in cells/injector.spice; the product's files are not changed.
set -eu
root=$(pwd)
for leg in source sink; do
  copy="$root/build/legs/$leg"
  rm -rf "$copy"
  mkdir -p "$copy"
  git ls-files -z | xargs -0 cp --parents -t "$copy"
  case $leg in
    source) sed -i 's/l=8\.288u/l=8.371u/' "$copy/cells/injector.spice" ;;   # 8 source strips
    sink) sed -i 's/l=9\.297u/l=9.390u/' "$copy/cells/injector.spice" ;;     # 12 sink strips
  esac
  # The trapezoidal method: with gear the run at ss_cold stops at its start
  # (Design failures, Test-mode run stalled at its start).
  sed -i 's/^\.options method=gear reltol=1e-4$/.options method=trap reltol=1e-4/' "$copy/benches/test_mode.sp"
  grep -q '^\.options method=trap' "$copy/benches/test_mode.sp" || { echo "method not set in $copy"; exit 1; }
  (cd "$copy" && make -s layout cosim)
done
for leg in source sink; do
  for corner in ss_cold ff_cold; do
    (cd "$root/build/legs/$leg" && signoff sim signoff/antslicer.toml test_mode --corner $corner --at code=24 \
      --out "$root/build/signoff/legs_${leg}_$corner" > "$root/build/signoff/legs_${leg}_$corner.log" 2>&1) &
  done
done
wait
for leg in source sink; do
  for corner in ss_cold ff_cold; do
    echo "== $leg legs 1 % long, $corner"
    grep "^test_mode" "$root/build/signoff/legs_${leg}_$corner.log" || { echo "no figures"; exit 1; }
  done
done

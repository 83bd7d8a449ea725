#!/usr/bin/env bash
# every crossing once, each bench over the crossing corners, then the special cases
set -u
cd "$(dirname "$0")/.."
config=crossings/wakiq_crossings.toml
out=build/crossings
jobs=${JOBS:-6}
corners=fast_hot_low,fast_cold_high,sf_cold,sf_hot,fs_cold,fs_hot,slow_passives_fast,fast_passives_slow
rm -rf "$out"
mkdir -p "$out"
failed=0

run() {
    local name=$1
    shift
    echo "== $name: signoff sim $config $*" | tee -a "$out/summary.log"
    signoff sim "$config" "$@" -j "$jobs" --out "$out/$name" >"$out/$name.log" 2>&1
    local status=$?
    if [ "$status" -ne 0 ]; then
        echo "   exit status $status (see $out/$name.log)" | tee -a "$out/summary.log"
        failed=1
    fi
    grep -vE '^Not a sign-off' "$out/$name.log" | tee -a "$out/summary.log"
}

# shortest bench of each block at every crossing
for bench in conversion s11 noise lophase divstart startup; do
    run "$bench" "$bench" --corner "$corners" --samples 0
done

# divider at a 5.5 ghz clock, clock pin skew, supply ripple, band edges
run divider_5g5 lophase --corner slow_hot --samples 0 --at fclk=5.5g
run skew_3ps lophase --corner slow_cold --samples 0 --at skew=3p
run ripple ripple --corner slow_cold --at ripple_phase=0,90,180,270
for flo in 0.4g 2.5g; do
    run "conversion_$flo" conversion --corner slow_cold,fast_hot --at "flo=$flo"
done

echo "commit $(git rev-parse --short HEAD)$(git diff --quiet HEAD || echo ' with changes')" | tee -a "$out/summary.log"
exit $failed

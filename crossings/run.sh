#!/usr/bin/env bash
# every crossing once, each bench over the crossing corners, then the special cases
set -u
cd "$(dirname "$0")/.."
config=crossings/wakiq_crossings.toml
out=build/crossings
jobs=${JOBS:-6}
corners=fast_hot_low,fast_cold_high,slow_cold_high,slow_hot_high,typical_hot_high,sf_cold,sf_hot,fs_cold,fs_hot,slow_passives_fast,fast_passives_slow
. benches/sweep.sh
sweep_start

# shortest bench of each block at every crossing
for bench in conversion s11 noise headroom divstart startup; do
    run "$bench" "$bench" --corner "$corners" --samples 0
done

# divider at a 5.5 ghz clock, clock pin skew, supply ripple, band edges
run divider_5g5 lophase --corner slow_hot --samples 0 --at flo=2.75g
run skew_3ps lophase --corner slow_cold --samples 0 --at skew=3p
run ripple ripple --corner slow_cold --at ripple_phase=0,90,180,270
run startup_ramps startup --corner slow_cold,fast_hot --at tramp=0.1u,1m
for flo in 0.4g 2.5g; do
    run "conversion_$flo" conversion --corner slow_cold,fast_hot --at "flo=$flo"
done

sweep_end

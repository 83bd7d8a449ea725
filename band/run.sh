#!/usr/bin/env bash
# conversion gain, power, rf port emission and s11 over the band, extracted core, every sign-off corner
set -u
cd "$(dirname "$0")/.."
config=signoff/wakiq.toml
out=build/band
jobs=${JOBS:-3}
corners=typical,slow_cold,slow_hot,fast_hot
lo=0.4g,0.9g,1.8g,2.4g
. benches/sweep.sh
sweep_start

# the rf of the conversion deck follows at flo + 20 mhz
for bench in conversion s11; do
    run "$bench" "$bench" --corner "$corners" --at "flo=$lo"
done

# lo drive at both ends of the supply range
run headroom headroom --corner "$corners" --at "flo=$lo" --at vdd=1.08,1.32

sweep_end

#!/usr/bin/env bash
# conversion gain, power and s11 over the band, extracted core, every sign-off corner
set -u
cd "$(dirname "$0")/.."
config=signoff/wakiq.toml
out=build/band
jobs=${JOBS:-3}
corners=typical,slow_cold,slow_hot,fast_hot
lo=0.4g,0.9g,1.8g,2.4g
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

# the rf of the conversion deck follows at flo + 20 mhz
for bench in conversion s11; do
    run "$bench" "$bench" --corner "$corners" --at "flo=$lo"
done

echo "commit $(git rev-parse --short HEAD)$(git diff --quiet HEAD || echo ' with changes')" | tee -a "$out/summary.log"
exit $failed

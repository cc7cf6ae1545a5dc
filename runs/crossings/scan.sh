#!/usr/bin/env bash
# The crossings scan (architecture, Crossings), outside CI: each block's shortest bench once at
# the crossings of the specification's ranges. Writes one log a bench under runs/crossings/
# (the lines that `signoff sim` prints); docs/crossings.md reads them.
#   fs and sf: 1.62 and 1.98 V, -40 and 125 C (runs/crossings/scan.toml, typical passives)
#   ss at 1.98 V and ff at 1.62 V, both temperature ends (signoff/vintor.toml's ss_cold and
#   ff_cold with their passives, supply and temperature set by --at)
#   passives high against fast transistors (ff at 1.98 V) and low against slow ones (ss at
#   1.62 V), both temperature ends (runs/crossings/scan.toml)
set -euo pipefail
cd "$(dirname "$0")/../.."
out=runs/crossings
benches="${*:-startup loop psrr noise hold trimsw}"
for b in $benches; do
  {
    signoff sim runs/crossings/scan.toml "$b" --corner fs,sf --samples 0 \
      --at vdd=1.62,1.98 --at temp=-40,125
    signoff sim signoff/vintor.toml "$b" --corner ss_cold --samples 0 --at vdd=1.98 --at temp=-40,125
    signoff sim signoff/vintor.toml "$b" --corner ff_cold --samples 0 --at vdd=1.62 --at temp=-40,125
    signoff sim runs/crossings/scan.toml "$b" --corner ff_rhigh --samples 0 --at vdd=1.98 --at temp=-40,125
    signoff sim runs/crossings/scan.toml "$b" --corner ss_rlow --samples 0 --at vdd=1.62 --at temp=-40,125
  } 2>&1 | grep -v "^Not a sign-off" > "$out/$b.log"
  echo "$b: $(grep -c "^$b " "$out/$b.log") cases -> $out/$b.log"
done

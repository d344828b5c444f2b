#!/bin/sh
set -eu

model=build/model/comring_model
fit=$SIGNOFF_DIR/comring.fit
[ -x "$model" ] || { echo "comring_model is not built; run make model first" >&2; exit 1; }

sh benches/fit.sh "$fit"
sh benches/standing.sh "$SIGNOFF_DIR/standing" >> "$fit"
sh benches/supply.sh "$fit"
"$model" rows "$fit"

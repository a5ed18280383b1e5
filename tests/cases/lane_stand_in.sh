#!/usr/bin/env bash
# Stand-in for the lane's signoff sim
out="$1"
status="$2"
mode="${3:-}"

# Print signoff's refusal without a run folder
if [ "$mode" = nolog ]; then
  echo "signoff: stand-in refused the configuration"
  exit "$status"
fi

# Write the bench's progress as it runs
run="$out/spec/lane/tt_wscale_1.0"
mkdir -p "$run"
log="$run/command.log"
for line in "model: block simulations took 199 CPU s (pulses 120, duty 79)" \
            "model: the model took 12.5 CPU s" \
            "lane: tt pre 1 main 22 post 9 trim 67 in $run/s1" \
            "lane: ngspice took 935 CPU s for 3 settings"; do
  echo "$line" >> "$log"
  sleep 0.3
done

# Leave the eyes and the summary
for setting in s1 s2 s3; do
  mkdir -p "$run/$setting"
  : > "$run/$setting/eye.png"
done
echo "lane tt wscale=1.0: errors=0, eye_height_mv=89.1"
echo "row eye_height, met"
exit "$status"

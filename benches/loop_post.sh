#!/usr/bin/env bash
# Post step of the loop bench: each phase margin from the deck's Tian files (livmix_meas loop).
# Every figure is attempted and printed on its own: one that cannot be measured (for example a
# return ratio with right-half-plane poles, whose margin cannot be read) is left out with its
# reason on stderr, so that signoff fails that row for its missing value while the others keep
# theirs. The step fails only if no figure at all could be measured.
set -uo pipefail
count=0
pm() { python3 -m livmix_meas loop --name "$@" && count=$((count + 1)); }
pm pm_dm_narrow_deg loop_dm_narrow_lo0.txt loop_dm_narrow_lo90.txt
pm pm_dm_wide_deg loop_dm_wide_lo0.txt loop_dm_wide_lo90.txt
pm pm_cm_narrow_deg loop_cm_narrow_lo0.txt loop_cm_narrow_lo90.txt
pm pm_cm_wide_deg loop_cm_wide_lo0.txt loop_cm_wide_lo90.txt
pm pm_vcm_deg loop_vcm_narrow_lo0.txt loop_vcm_narrow_lo90.txt loop_vcm_wide_lo0.txt loop_vcm_wide_lo90.txt
pm pm_vs_deg loop_vs_narrow_lo0.txt loop_vs_narrow_lo90.txt loop_vs_wide_lo0.txt loop_vs_wide_lo90.txt
[ "$count" -gt 0 ]

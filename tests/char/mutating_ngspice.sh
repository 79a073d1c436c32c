#!/usr/bin/env bash
# mutating_ngspice: runs ngspice, then damages its output as FOLSA_MUTATION asks
set -uo pipefail
# seed the leakage point of state 4 (Q high) with the voltages of state 3 (Q low)
if [ "${FOLSA_MUTATION:-none}" = seed ]; then
    sed -i '/^echo folsa point leakage:4$/,/^op$/s/^alterparam \(ns_[0-9]*\)=\$s4_/alterparam \1=$s3_/' deck.sp
fi
ngspice "$@" > real.out 2>&1
status=$?
case "${FOLSA_MUTATION:-none}" in
    none)    cat real.out ;;
    # garble the number of one measurement
    garble)  sed '0,/^folsa value A:Y:1:0:slew2 /s/\(folsa value A:Y:1:0:slew2 \).*/\11.2.3e-10/' real.out ;;
    # drop one measurement, as if its line were never printed
    missing) sed '/^folsa value A:Y:1:1:delay1 /d' real.out ;;
    # an ngspice error inside one point
    error)   sed '/^folsa point A:Y:0:1$/a Error: measure  delay2  trig(TRIG) : out of interval' real.out ;;
    # the run stops early
    cut)     sed '/^folsa point leakage:1$/,$d' real.out ;;
    seed)    cat real.out ;;
    # a flip-flop's state voltage garbled, its leakage, settled net and side state lost, its run cut
    ff_garble)  sed 's/^\(folsa value state:7:3 \).*/\10.9.1/' real.out ;;
    ff_missing) sed '/^folsa value leakage:9:power /d' real.out ;;
    ff_side)    sed '/^folsa value side:SET_B:2:delay:Q /d' real.out ;;
    ff_settled) sed '/^folsa value leakage:5:net:7 /d' real.out ;;
    ff_cut)     sed '/^folsa point leakage:12$/,$d' real.out ;;
    ff_error)   sed '/^folsa point side:SET_B:1$/a Error: measure  d_q  trig(TARG) : out of interval' real.out ;;
    *)       echo "unknown mutation ${FOLSA_MUTATION}" >&2; exit 2 ;;
esac
exit $status

#!/bin/sh
# ------------------------------------------------------------------------------
# symmetry_differs.sh   Stand-in solver whose width moves with a rule
# ------------------------------------------------------------------------------
case " $* " in
    *" --no-symmetry "*|*" --no-partitions "*) echo "stand_in: 8 sites, lower bound 8, 3 checks, rlimit 100 of 200" ;;
    *)                   echo "stand_in: 9 sites, lower bound 8, 3 checks, rlimit 100 of 200" ;;
esac

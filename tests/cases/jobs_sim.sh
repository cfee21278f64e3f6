#!/bin/sh
# Job runner test case: a stand-in for `ngspice -b -o LOG DECK`.  The deck's
# one line says what the job does: "wait FILE" looks for FILE up to 400
# times, 25 ms apart; "touch FILE" makes it; "fail" exits with 1.
log=$3
deck=$4
read -r what file < "$deck"
case $what in
    wait)
        n=0
        while [ ! -e "$file" ] && [ $n -lt 400 ]; do
            sleep 0.025
            n=$((n + 1))
        done
        if [ -e "$file" ]; then echo released > "$log"; else echo "timed out" > "$log"; fi
        ;;
    touch)
        : > "$file"
        echo done > "$log"
        ;;
    fail)
        echo failed > "$log"
        exit 1
        ;;
esac

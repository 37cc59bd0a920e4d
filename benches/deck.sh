# Deck assembly shared by the bench scripts, sourced after they set root, dir, corner, fref,
# coil_q and fail, with SIGNOFF_HEADER and SIGNOFF_NETLIST from signoff

# leaf FILE: every subcircuit that FILE defines comes from the corner's cells
leaf() {
    local names name
    names=$(awk 'tolower($1) == ".subckt" { print tolower($2) }' "$1")
    [ -n "$names" ] || return 1
    for name in $names; do
        grep -qiE "^\.subckt[[:space:]]+$name([[:space:]]|$)" "$SIGNOFF_NETLIST" || return 1
    done
}

# body DECK: the deck less its title and .end, with its includes of parent blocks made absolute.
# Its includes of leaf blocks are dropped, since the corner's cells (extracted ones too) stand in.
body() {
    local deck=$1 line file first=1
    while IFS= read -r line || [ -n "$line" ]; do
        if [ $first = 1 ]; then
            first=0
            [[ $line == .* ]] || continue
        fi
        if [[ $line =~ ^\.[Ii][Nn][Cc][A-Za-z]*[[:space:]]+[\"\']?([^\"\'[:space:]]+) ]]; then
            file=${BASH_REMATCH[1]}
            if [[ $file != /* ]]; then
                if [ -f "$(dirname "$deck")/$file" ]; then file=$(dirname "$deck")/$file; else file=$root/$file; fi
            fi
            [ -f "$file" ] || fail "$deck includes $file, which is missing"
            leaf "$file" || echo ".include \"$file\""
        elif [[ ${line,,} =~ ^\.end[[:space:]]*$ ]]; then
            continue
        else
            printf '%s\n' "$line"
        fi
    done <"$deck"
}

# deck NAME DECK [LINE...]: NAME/NAME.sp from a bench deck with the corner's header and cells,
# and the lines given after its body
deck() {
    local name=$1 source=$2
    shift 2
    [ -f "$source" ] || fail "${source#"$root"/} is missing, so $name can't be measured"
    mkdir -p "$dir/$name"
    {
        echo "* $name at $corner, $fref MHz"
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        echo ".param coil_q=$coil_q fref_mhz=$fref"
        body "$source"
        [ $# = 0 ] || printf '%s\n' "$@"
        # The last .param wins, so the corner's come after any default in the deck.
        grep -i '^\.param' "$SIGNOFF_HEADER" || true
        echo ".param coil_q=$coil_q fref_mhz=$fref"
        # ngspice can lose one of the last parameters that are defined twice unless more follow
        echo ".param $(printf 'spare%d=0 ' {1..100})"
        echo ".end"
    } >"$dir/$name/$name.sp"
}

# figure NAME FILE: the value of "NAME = value" in FILE
figure() {
    local value
    value=$(awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2" | tail -n 1)
    [ -n "$value" ] || fail "$(basename "$2") has no $1"
    echo "$value"
}

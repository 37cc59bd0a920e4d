# A deck as ngspice reads it: the project's includes written out, comments and blank lines
# dropped, and the reference frequency's value left out where nothing reads it.
# awk -v pdk=PDK_ROOT/ -f run_text.awk DECK

function emit(file,   line, path, folder, status) {
    folder = file
    sub(/\/[^\/]*$/, "", folder)
    while ((status = getline line < file) > 0) {
        if (line ~ /^[ \t]*(\*|$)/) continue
        if (tolower(line) ~ /^\.inc[a-z]*[ \t]/) {
            path = line
            sub(/^[^ \t]+[ \t]+/, "", path)
            gsub(/["\047]/, "", path)
            sub(/[ \t].*$/, "", path)
            if (path !~ /^\//) path = folder "/" path
            if (pdk == "" || index(path, pdk) != 1) { emit(path); continue }
        }
        lines[++count] = line
    }
    if (status < 0) { print "run_text: can't read " file > "/dev/stderr"; failed = 1 }
    close(file)
}

BEGIN {
    if (ARGC != 2) { print "run_text: give one deck" > "/dev/stderr"; exit 1 }
    emit(ARGV[1])

    # fref_mhz read anywhere but in its own assignments
    for (k = 1; k <= count; ++k) {
        line = tolower(lines[k])
        gsub(/fref_mhz[ \t]*=[ \t]*[^ \t]+/, "", line)
        if (line ~ /fref_mhz/) uses = 1
    }

    for (k = 1; k <= count; ++k) {
        line = lines[k]
        if (!uses) gsub(/[Ff][Rr][Ee][Ff]_[Mm][Hh][Zz][ \t]*=[ \t]*[^ \t]+/, "", line)
        print line
    }
    exit failed
}

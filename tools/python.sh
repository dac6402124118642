#!/bin/sh

# hdl21 7.0.0 needs Python below 3.13 and numpy 2.4.6 needs 3.11 or newer
major=3
lowest_minor=11
highest_minor=12

accepted="$major.$lowest_minor to $major.$highest_minor"
default_ifs=$IFS
seen=""

is_version() {
    case $1 in
    ''|*[!0-9.]*) return 1 ;;
    esac

    IFS=.
    set -- $1
    IFS=$default_ifs
    [ $# -eq 3 ] || return 1
    for part; do
        case $part in
        ''|*[!0-9]*) return 1 ;;
        esac
    done
}

for name in python3 python3.12 python3.11; do
    command -v "$name" >/dev/null 2>&1 || continue
    version=$("$name" -c 'import sys; print("%d.%d.%d" % sys.version_info[:3])' 2>/dev/null)

    if ! is_version "$version"; then
        seen="$seen, $name gives no version"
        continue
    fi

    minor=${version#*.}
    minor=${minor%%.*}
    if [ "${version%%.*}" -eq "$major" ] && [ "$minor" -ge "$lowest_minor" ] \
        && [ "$minor" -le "$highest_minor" ]; then
        echo "$name"
        exit 0
    fi
    seen="$seen, $name is $version"
done

seen=${seen#, }
echo "no Python accepted by hdl21 7.0.0 and numpy 2.4.6 ($accepted) on PATH: ${seen:-none of python3, python3.12, python3.11 found}; install python3.12 or python3.11" >&2
exit 1

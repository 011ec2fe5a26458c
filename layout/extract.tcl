proc extract_core {} {
    crashbackups stop
    drc off
    gds read sahla_core.gds
    load sahla_core
    select top cell
    extract all
}

if {[catch extract_core message]} {
    puts stderr "sahla_core: $message"
    exit 1
}
quit -noprompt

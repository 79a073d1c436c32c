# Magic stream-out of one cell

# A Tcl error in a batch script drops Magic to its prompt, which exits 0 on
# an empty stdin, so every step is caught here and turned into exit 1.
if {[catch {
    set mag_file $::env(MAG_IN)
    set gds_file $::env(GDS_OUT)
    if {![file readable $mag_file]} {
        error "cannot read $mag_file"
    }

    # Load the cell and write it in the gdsii style
    load $mag_file
    cif ostyle gdsii
    gds write $gds_file
} message]} {
    puts stderr "mag2gds: $message"
    exit 1
}
quit -noprompt

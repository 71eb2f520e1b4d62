# Taps at both ends of every row and evenly between, no more than max_pitch um apart, so
# every cell in the row lies within half that of a tap.
proc insert_taps {master_name max_pitch} {
    set block [ord::get_db_block]
    set master [[ord::get_db] findMaster $master_name]
    if {$master eq "NULL"} {
        error "insert_taps: no master $master_name"
    }
    set dbu [$block getDbUnitsPerMicron]
    set tap_width [$master getWidth]
    set pitch_limit [expr {round($max_pitch * $dbu)}]
    set count 0
    foreach row [$block getRows] {
        set site_width [[$row getSite] getWidth]
        set box [$row getBBox]
        set x0 [$box xMin]
        set last [expr {[$box xMax] - $tap_width}]
        if {$last < $x0} {
            error "insert_taps: row [$row getName] is narrower than $master_name"
        }
        # a tap at k/gaps of the span, rounded down to a site, is at most one site off, so the
        # gaps are counted against the limit less one site
        set span [expr {$last - $x0}]
        set gaps [expr {max(1, int(ceil(double($span) / ($pitch_limit - $site_width))))}]
        set places {}
        for {set k 0} {$k <= $gaps} {incr k} {
            lappend places [expr {$x0 + (($k * $span) / ($gaps * $site_width)) * $site_width}]
        }
        foreach x [lsort -integer -unique $places] {
            set inst [odb::dbInst_create $block $master "TAP_[$row getName]_$count"]
            $inst setOrient [$row getOrient]
            $inst setLocation $x [$box yMin]
            $inst setPlacementStatus FIRM
            incr count
        }
    }
    puts "insert_taps: $count taps of $master_name, no more than $max_pitch um apart"
}

# Envelope generator and the envelope bench's post script

source [file join $env(TARSEL_ROOT) tests common.tcl]
source [file join $root tools envelope.tcl]

set work [tcltest::temporaryDirectory]
set committed [file join $root tests cases envelope envelope.pwl]
set generator [file join $root tools envelope.tcl]
set post_script [file join $root benches linamp post_envelope.tcl]

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# A command's exit status, standard output and standard error
proc run_command {arguments {folder ""}} {
    global env work
    if {$folder eq ""} {
        unset -nocomplain env(SIGNOFF_DIR)
    } else {
        set env(SIGNOFF_DIR) $folder
    }
    set errors [file join $work command_errors.txt]
    set channel [open |[list {*}$arguments 2> $errors] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    unset -nocomplain env(SIGNOFF_DIR)
    return [list $status [string trim $output] [string trim [read_file $errors]]]
}

proc post {folder pwl} {
    global post_script
    return [run_command [list tclsh $post_script $pwl] $folder]
}

# The figures of a run that passed, as a dict; a failed run gives its message
proc figures {result} {
    lassign $result status output errors
    if {$status != 0} {
        return "exit $status: $errors"
    }
    set values {}
    foreach line [split $output \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            return "unread line '$line'"
        }
        dict set values $name $value
    }
    return $values
}

proc rounded {values names digits} {
    if {[catch {dict size $values}]} {
        return $values
    }
    return [lmap name $names {format %.${digits}f [dict get $values $name]}]
}

# Made-up runs

set pwl [envelope::read_pwl $committed]

proc file_level {time} {
    global pwl
    set levels [dict get $pwl levels]
    set step [dict get $pwl step]
    set time [expr {min(max($time, 0.0), [dict get $pwl period])}]
    set index [expr {min(int($time / $step), [llength $levels] - 2)}]
    set a [lindex $levels $index]
    set b [lindex $levels $index+1]
    return [expr {$a + ($time / $step - $index) * ($b - $a)}]
}

# OUT is the file's envelope delayed by delay (negative: advanced), plus offset; INP is the
# file's envelope plus input_offset
proc run_text {delay {offset 0} {input_offset 0}} {
    set lines [list " time             v(out)           v(inp)"]
    for {set n 0} {$n <= 6380} {incr n} {
        set time [expr {$n * 0.5e-9}]
        set out [expr {[file_level [expr {$time - $delay}]] + $offset}]
        set in [expr {[file_level $time] + $input_offset}]
        lappend lines [format " %.9e  %.9e  %.9e" $time $out $in]
    }
    return [join $lines \n]\n
}

proc run_folder {name texts} {
    global work
    set folder [file join $work runs $name]
    file delete -force $folder
    file mkdir $folder
    foreach {target text} $texts {
        write_file [file join $folder $target] $text
    }
    return $folder
}

# Complex samples whose PAPR is papr_db: one at magnitude 1, the rest equal
proc waveform {papr_db {count 64}} {
    set ratio [expr {10 ** ($papr_db / 10.0)}]
    set rest [expr {sqrt(($count / $ratio - 1) / ($count - 1))}]
    set samples [list {1.0 0.0}]
    for {set i 1} {$i < $count} {incr i} {
        lappend samples [list 0.0 $rest]
    }
    return $samples
}

# PAPR by hand

test envelope-papr-one-tone "one tone has a PAPR of 0 dB" -body {
    format %.6f [envelope::papr_db [envelope::powers [envelope::baseband {0} {0.7} 64]]]
} -result 0.000000

test envelope-papr-two-tones "two equal tones have a PAPR of 10 log10(2) = 3.01 dB" -body {
    format %.4f [envelope::papr_db [envelope::powers [envelope::baseband {0 1} {0 0} 64]]]
} -result 3.0103

test envelope-papr-peak-order "the peak is found first and last" -body {
    list [format %.4f [envelope::papr_db {4 1 1 2}]] [format %.4f [envelope::papr_db {2 1 1 4}]]
} -result {3.0103 3.0103}

test envelope-papr-empty "no samples, all zero, or a word fails" -body {
    list [catch {envelope::papr_db {}} one] $one [catch {envelope::papr_db {0 0}} two] $two \
        [catch {envelope::papr_db {1 x}} three] $three
} -result {1 {envelope::papr_db: no samples} 1 {envelope::papr_db: every sample is zero} 1 {envelope::papr_db: 'x' is not a power}}

# The 6.7 dB window, on waveforms read back as they would be written

test envelope-window "waveforms 0.11 dB past either side are refused, 0.09 dB inside accepted" -body {
    set results {}
    foreach papr {6.59 6.61 6.79 6.81} {
        if {[catch {envelope::shaped_text [waveform $papr] {}} message]} {
            lappend results $papr $message
        } else {
            lappend results $papr accepted
        }
    }
    set results
} -result {6.59 {envelope: PAPR 6.5900 dB lies outside 6.7 +/- 0.1 dB} 6.61 accepted 6.79 accepted 6.81 {envelope: PAPR 6.8100 dB lies outside 6.7 +/- 0.1 dB}}

test envelope-stable "a doubled rate 0.049 dB off is accepted, 0.051 dB off either way refused" -body {
    list [catch {envelope::check_stable 6.7 6.749}] \
        [catch {envelope::check_stable 6.7 6.751} high] $high \
        [catch {envelope::check_stable 6.7 6.649} low] $low
} -result {0 1 {envelope: PAPR 6.7510 dB at twice the sample rate against 6.7000 dB, more than 0.05 dB apart} 1 {envelope: PAPR 6.6490 dB at twice the sample rate against 6.7000 dB, more than 0.05 dB apart}}

# Shaping and scaling

test envelope-shaping-ends "the shaping is beta alpha at v = 0 and beta (1 + alpha exp(-1 / alpha)) at v = 1" -body {
    list [format %.12f [envelope::detrough 0 0.2 1.5]] \
        [format %.12f [envelope::detrough 1 0.2 1.5]] \
        [format %.12f [expr {1.5 * (1 + 0.2 * exp(-5))}]]
} -result {0.300000000000 1.502021384100 1.502021384100}

test envelope-shaping-slope "the shaping is flat at v = 0 and rises everywhere after it" -body {
    set flat [expr {([envelope::detrough 1e-6 0.2] - [envelope::detrough 0 0.2]) / 1e-6}]
    set falls {}
    for {set i 1} {$i <= 100} {incr i} {
        set v [expr {$i / 100.0}]
        set slope [expr {([envelope::detrough [expr {$v + 1e-7}] 0.2] - [envelope::detrough [expr {$v - 1e-7}] 0.2]) / 2e-7}]
        if {$slope <= 0} {
            lappend falls $v
        }
    }
    list [expr {abs($flat) < 1e-4}] $falls
} -result {1 {}}

test envelope-scaling-ends "the shaped range maps onto 0.3 V and 1.5 V exactly" -body {
    list [format %.12f [envelope::level 0 0.2 0.3 1.5]] [format %.12f [envelope::level 1 0.2 0.3 1.5]] \
        [format %.12f [envelope::level 1 0.33 0.3 1.5]]
} -result {0.300000000000 1.500000000000 1.500000000000}

test envelope-scaling-inverse "the magnitude of a level returns v at both ends and between" -body {
    lmap v {0 0.05 0.5 1} {
        format %.6f [envelope::magnitude [envelope::level $v 0.2 0.3 1.5] 0.2 0.3 1.5]
    }
} -result {0.000000 0.050000 0.500000 1.000000}

test envelope-scaling-range "v past 0 or 1 and a level 2 nV past an end are refused; 0.5 nV is rounding" -body {
    list [catch {envelope::level -0.01 0.2 0.3 1.5} below] $below \
        [catch {envelope::level 1.01 0.2 0.3 1.5} above] $above \
        [catch {envelope::magnitude 0.299999998 0.2 0.3 1.5} floor] $floor \
        [format %.3f [envelope::magnitude 1.5000000005 0.2 0.3 1.5]]
} -result {1 {envelope::level: magnitude -0.01 lies outside 0 to 1} 1 {envelope::level: magnitude 1.01 lies outside 0 to 1} 1 {envelope: level 0.299999998 V lies outside 0.3 V to 1.5 V} 1.000}

# Seeded numbers

test envelope-seed "the generator's first number from seed 1 is 16807 / (2^31 - 1); seed 0 is refused" -body {
    lassign [envelope::uniforms 1 2] state numbers
    list $state [format %.12e [lindex $numbers 0]] [catch {envelope::uniforms 0 1} message] $message
} -result {282475249 7.826369259426e-06 1 {envelope::uniforms: seed '0' is not a whole number from 1 to 2147483646}}

# The generator and the committed file

set generated [file join $work generated.pwl]
set generator_run [run_command [list tclsh $generator $generated]]

test envelope-committed "the committed PWL is what the generator writes now" -body {
    list [lindex $generator_run 0] [expr {[read_file $generated] eq [read_file $committed]}]
} -result {0 1}

test envelope-first-line "the file's first line is a SPICE comment naming its command" -body {
    lindex [split [read_file $committed] \n] 0
} -result {* generated by tclsh tools/envelope.tcl tests/cases/envelope/envelope.pwl}

test envelope-doubled-rate "the PAPR at 400 MS/s and 800 MS/s agree within 0.05 dB" -body {
    regexp {PAPR (\S+) dB at 400 MS/s, (\S+) dB at 800 MS/s} [lindex $generator_run 1] -> written doubled
    list [expr {abs($written - $doubled) <= 0.05}] [expr {abs($written - 6.7) <= 0.1}] $written $doubled
} -match glob -result {1 1 * *}

test envelope-generator-usage "the generator without a path fails with its usage" -body {
    run_command [list tclsh $generator]
} -result {1 {} {usage: tclsh tools/envelope.tcl PWL_FILE}}

test envelope-file-papr "the PAPR from the committed file's levels is the generator's figure" -body {
    regexp {PAPR (\S+) dB at 400 MS/s} [lindex $generator_run 1] -> written
    format %.4f [expr {[envelope::pwl_papr_db $pwl] - $written}]
} -result 0.0000

# The post script on made-up runs

# The delay is found to 1 ps, which leaves up to about 1e-5 V of RMS error on this envelope's
# slopes, so "no error" is under 1e-3 %
test envelope-post-delayed "a copy delayed by 3.7 ns reads 3.7 ns and no error" -body {
    set values [figures [post [run_folder delayed [list envelope.txt [run_text 3.7e-9]]] $committed]]
    list [rounded $values delay_ns 3] [expr {[dict get $values track_err_pct] < 1e-3}] [rounded $values papr_db 4]
} -result {3.700 1 6.6957}

test envelope-post-advanced "a copy advanced by 3.7 ns reads -3.7 ns and no error" -body {
    set values [figures [post [run_folder advanced [list envelope.txt [run_text -3.7e-9]]] $committed]]
    list [rounded $values delay_ns 3] [expr {[dict get $values track_err_pct] < 1e-3}]
} -result {-3.700 1}

# The window is not a whole period, so the envelope's mean in it moves with the delay and an
# offset pulls the least-error delay by a few picoseconds
test envelope-post-offset "a delayed copy 12 mV high reads 1 % of the 1.2 V swing" -body {
    set values [figures [post [run_folder offset [list envelope.txt [run_text 3.7e-9 0.012]]] $committed]]
    list [rounded $values track_err_pct 4] [expr {abs([dict get $values delay_ns] - 3.7) < 0.01}]
} -result {1.0000 1}

test envelope-post-reach "a delay of 19.3 ns is found; 20.3 ns either way lies past the search" -body {
    set inside [rounded [figures [post [run_folder reach_inside [list envelope.txt [run_text 19.3e-9]]] $committed]] delay_ns 3]
    set late [post [run_folder reach_late [list envelope.txt [run_text 20.3e-9]]] $committed]
    set early [post [run_folder reach_early [list envelope.txt [run_text -20.3e-9]]] $committed]
    list $inside $late $early
} -result {19.300 {1 {} {post_envelope.tcl: the least error lies at 20 ns, the end of the delay search}} {1 {} {post_envelope.tcl: the least error lies at -20 ns, the end of the delay search}}}

test envelope-post-input "INP 4.9 mV off the file is read; 5.1 mV off fails" -body {
    set inside [rounded [figures [post [run_folder input_inside [list envelope.txt [run_text 3.7e-9 0 0.0049]]] $committed]] delay_ns 3]
    set past [post [run_folder input_past [list envelope.txt [run_text 3.7e-9 0 0.0051]]] $committed]
    list $inside $past
} -match glob -result {3.700 {1 {} {post_envelope.tcl: INP reads * V at 0 ns, where the PWL file gives * V}}}

test envelope-post-short "a run that stops 30 ns short of the period's end fails" -body {
    set lines [split [string trimright [run_text 3.7e-9] \n] \n]
    post [run_folder short [list envelope.txt [join [lrange $lines 0 end-40] \n]\n]] $committed
} -result {1 {} {post_envelope.tcl: envelope.txt runs from 0 us to 3.17 us; the file's period is 0 us to 3.2 us}}

test envelope-post-no-run "a run without envelope.txt fails" -body {
    post [run_folder no_run {}] $committed
} -match glob -result {1 {} {post_envelope.tcl: linamp::read_table: no readable file */no_run/envelope.txt}}

test envelope-post-missing-pwl "a missing PWL file fails" -body {
    post [run_folder missing_pwl [list envelope.txt [run_text 3.7e-9]]] [file join $work none.pwl]
} -match glob -result {1 {} {post_envelope.tcl: envelope: no readable PWL file */none.pwl}}

test envelope-post-garbled-pwl "a PWL file with a letter in a level fails with its line" -body {
    set text [read_file $committed]
    set lines [split $text \n]
    set fields [lindex $lines 10]
    lset lines 10 [string map {0. O.} $fields]
    write_file [file join $work garbled.pwl] [join $lines \n]
    post [run_folder garbled_pwl [list envelope.txt [run_text 3.7e-9]]] [file join $work garbled.pwl]
} -match glob -result {1 {} {post_envelope.tcl: */garbled.pwl line 11: 'O.*' is not a number}}

test envelope-post-unnormalised "a PWL file whose top level is not 1.5 V fails" -body {
    write_file [file join $work low.pwl] [string map {" 1.500000000" " 1.490000000"} [read_file $committed]]
    post [run_folder low_pwl [list envelope.txt [run_text 3.7e-9]]] [file join $work low.pwl]
} -match glob -result {1 {} {post_envelope.tcl: envelope: the greatest level maps to magnitude 0.99*, not 1; the file is not normalised to its peak}}

test envelope-post-usage "the post script without a PWL file, or without SIGNOFF_DIR, fails" -body {
    list [run_command [list tclsh $post_script] [run_folder usage {}]] [post "" $committed]
} -result {{1 {} {post_envelope.tcl: usage: tclsh benches/linamp/post_envelope.tcl PWL_FILE, with SIGNOFF_DIR set}} {1 {} {post_envelope.tcl: SIGNOFF_DIR is not set}}}

# The deck that xschem writes

set built [catch {exec make -s -C $root linamp 2>@1} make_output]
set deck_folder [file join $work decks]
file mkdir $deck_folder
set env(XSCHEM_USER_LIBRARY_PATH) [file join $root build xschem]:[file join $root blocks linamp]
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
file mkdir [file join $env(HOME) .xschem]
catch {exec xschem -n -s -q -x --rcfile $rcfile --tcl {set undo_type memory} \
    -o $deck_folder [file join $root benches linamp envelope.sch] 2>@1}
set deck_path [file join $deck_folder envelope.spice]
set deck [expr {[file exists $deck_path] ? [read_file $deck_path] : ""}]

test envelope-deck "the deck drives INP from the committed file under the specification's load" -body {
    set missing {}
    foreach line {
        "xdut VDD 0 INP OUT OUT linamp" "Vdd VDD 0 {vdd}" "Vmid MID 0 0.9" "Rload OUT MID 200 m=1"
        "Cload OUT 0 10p m=1" "ain %v(\[INP\]) envelope_file"
        ".model envelope_file filesource (file=\"$ROOT/tests/cases/envelope/envelope.pwl\" amploffset=\[0\] amplscale=\[1\]"
        "set num_threads=1" "tran 0.1n 3190n 0 0.1n" "wrdata envelope.txt v(out) v(inp)"
    } {
        if {[string first \n$line\n $deck] < 0} {
            lappend missing $line
        }
    }
    list $built $missing
} -result {0 {}}

cleanupTests

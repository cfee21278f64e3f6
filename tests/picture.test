package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set blocks {ebtaper_inv_1 ebtaper_inv_2 ebtaper_inv_4 ebtaper_inv_8
            ebtaper_nand2_1 ebtaper_nor2_1 ebtaper_nand3_1 ebtaper_a21oi_1 ebtaper_buf_1
            ebtaper_dlhrq_1 ebtaper_tiehi ebtaper_tielo ebtaper_tap
            ebtaper_fill_1 ebtaper_fill_2 ebtaper_endcap ebtaper_slice ebtaper_bank2}
set lyp [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
set limit 100000
# width over height against the LEF's, with room for rounding to whole pixels
set tolerance 0.03

proc bytes {file} {
    set fd [open $file rb]
    set data [read $fd]
    close $fd
    return $data
}

# Width and height from the IHDR chunk, which must come first
proc png_size {data} {
    if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n"} {
        error "picture: not a PNG"
    }
    if {[binary scan $data @8Ia4II length kind width height] != 4} {
        error "picture: the PNG is cut short"
    }
    if {$kind ne "IHDR" || $length != 13} {
        error "picture: the PNG does not begin with its IHDR"
    }
    if {$width <= 0 || $height <= 0} {
        error "picture: the PNG is $width x $height"
    }
    return [list $width $height]
}

proc lef_size {file} {
    if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} [ebtest::slurp $file] -> width height]} {
        error "picture: no SIZE in $file"
    }
    return [list $width $height]
}

# What is wrong with one picture, given its LEF SIZE
proc picture_problems {data lef_width lef_height} {
    set problems {}
    if {[string length $data] > $::limit} {
        lappend problems "[string length $data] bytes"
    }
    lassign [png_size $data] width height
    set error [expr {($width / double($height)) / ($lef_width / double($lef_height)) - 1}]
    if {abs($error) > $::tolerance} {
        lappend problems [format "aspect off by %.1f%%" [expr {100 * $error}]]
    }
    return $problems
}

# a PNG signature and IHDR of the given size, padded to the given length
proc fake_png {width height {length 0}} {
    set data "\x89PNG\r\n\x1a\n[binary format Ia4IIccccc 13 IHDR $width $height 8 3 0 0 0]"
    append data [string repeat "\0" [expr {max(0, $length - [string length $data])}]]
}

proc picture_cmd {args} {
    ebtest::run klayout -b -r [ebtest::path char datasheet_png.py] {*}$args
}

foreach name $blocks {
    test picture-$name "$name: PNG within the limit, shaped like its LEF SIZE" -body {
        set data [bytes [ebtest::path build datasheets $name.png]]
        picture_problems $data {*}[lef_size [ebtest::path build lef $name.lef]]
    } -result {}
}

# the checks of this file
test picture-check-limit "a picture of exactly the limit passes, one byte more fails" -body {
    list [picture_problems [fake_png 100 100 $limit] 7.56 7.56] \
        [picture_problems [fake_png 100 100 [expr {$limit + 1}]] 7.56 7.56]
} -result {{} {{100001 bytes}}}

test picture-check-aspect "an aspect 2.9% off passes, 3.1% off fails either way" -body {
    list [picture_problems [fake_png 1029 1000] 1 1] [picture_problems [fake_png 1031 1000] 1 1] \
        [picture_problems [fake_png 969 1000] 1 1]
} -result {{} {{aspect off by 3.1%}} {{aspect off by -3.1%}}}

test picture-check-garbled "a file that is no PNG, one cut short, or one without its IHDR first fails" -body {
    set png [fake_png 10 10]
    lmap data [list "GIF89a" [string range $png 0 19] [string map {IHDR IDAT} $png] [fake_png 0 10]] {
        catch {png_size $data} message
        set message
    }
} -result {{picture: not a PNG} {picture: the PNG is cut short} {picture: the PNG does not begin with its IHDR} {picture: the PNG is 0 x 10}}

test picture-check-missing "a missing picture fails" -body {
    catch {bytes [ebtest::path build tests picture-none.png]}
} -result 1

# the script itself
test picture-limit "the script writes at exactly its size limit and refuses one byte less" -body {
    set work [ebtest::workdir picture-limit]
    set gds [ebtest::path build gds ebtaper_inv_1.gds]
    lassign [picture_cmd -rd gds=$gds -rd lyp=$lyp -rd out=$work/free.png] status
    set size [file size $work/free.png]
    lassign [picture_cmd -rd gds=$gds -rd lyp=$lyp -rd out=$work/at.png -rd limit=$size] at
    lassign [picture_cmd -rd gds=$gds -rd lyp=$lyp -rd out=$work/under.png -rd limit=[expr {$size - 1}]] \
        under message
    list $status $at [expr {[bytes $work/at.png] eq [bytes $work/free.png]}] $under \
        [string match "*is $size bytes, over the limit of [expr {$size - 1}]; nothing written" $message] \
        [file exists $work/under.png]
} -result {0 0 1 1 1 0}

test picture-missing-gds "a missing GDS fails" -body {
    set work [ebtest::workdir picture-missing-gds]
    list {*}[picture_cmd -rd gds=$work/none.gds -rd lyp=$lyp -rd out=$work/none.png] [file exists $work/none.png]
} -match glob -result {1 {datasheet_png: */none.gds is missing} 0}

test picture-missing-lyp "a missing layer properties file fails" -body {
    set work [ebtest::workdir picture-missing-lyp]
    list {*}[picture_cmd -rd gds=[ebtest::path build gds ebtaper_inv_1.gds] -rd lyp=$work/none.lyp \
        -rd out=$work/none.png] [file exists $work/none.png]
} -match glob -result {1 {datasheet_png: the layer properties */none.lyp are missing} 0}

test picture-no-top "a GDS without a cell fails" -body {
    set work [ebtest::workdir picture-no-top]
    list {*}[picture_cmd -rd gds=[ebtest::path tests cases picture_no_top.gds] -rd lyp=$lyp \
        -rd out=$work/none.png] [file exists $work/none.png]
} -match glob -result {1 {datasheet_png: */picture_no_top.gds holds no top cell} 0}

test picture-garbled-gds "a GDS cut short fails" -body {
    set work [ebtest::workdir picture-garbled-gds]
    set fd [open $work/cut.gds wb]
    puts -nonewline $fd [string range [bytes [ebtest::path build gds ebtaper_nand2_1.gds]] 0 1499]
    close $fd
    list {*}[picture_cmd -rd gds=$work/cut.gds -rd lyp=$lyp -rd out=$work/none.png] [file exists $work/none.png]
} -match glob -result {1 {datasheet_png: cannot read */cut.gds: Unexpected end-of-file*} 0}

test picture-garbled-lyp "layer properties cut short fail" -body {
    set work [ebtest::workdir picture-garbled-lyp]
    set fd [open $work/cut.lyp w]
    puts -nonewline $fd [string range [ebtest::slurp $lyp] 0 4999]
    close $fd
    list {*}[picture_cmd -rd gds=[ebtest::path build gds ebtaper_inv_1.gds] -rd lyp=$work/cut.lyp \
        -rd out=$work/none.png] [file exists $work/none.png]
} -match glob -result {1 {datasheet_png: cannot read the layer properties */cut.lyp: XML parser error*} 0}

cleanupTests

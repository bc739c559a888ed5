# magic's antenna rules on the drawn macro, which signoff does not run; any violation fails,
# and so does a macro whose leaves were not all read
set cell bowvane_macro
set leaves {bowvane_ref bowvane_bias bowvane_rf}
cd build/layout
load $cell
select top cell
expand
foreach leaf $leaves {
    if {[lsearch [cellname list children $cell] $leaf] < 0 || [llength [cellname list children $leaf]] == 0} {
        puts "antenna: $leaf was not read, or holds no device"
        exit 2
    }
}
extract do local
extract all
antennacheck debug
antennacheck
set count [feedback count]
puts "antenna violations in $cell: $count"
if {$count > 0} {exit 1}
quit -noprompt

# Floorplan rows on bd33_site
set wanted bd33_site

# Read the database
if { ![info exists ::env(ODB)] || $::env(ODB) eq "" } {
  puts "check_rows: FAIL: no database given (set ODB)"
  exit 1
}
set odb $::env(ODB)
if { ![file isfile $odb] } {
  puts "check_rows: FAIL: $odb: no such file"
  exit 1
}
if { [catch { read_db $odb } message] } {
  puts "check_rows: FAIL: $odb: cannot be read: $message"
  exit 1
}
set block [ord::get_db_block]
if { $block eq "NULL" } {
  puts "check_rows: FAIL: $odb: holds no block"
  exit 1
}

# Judge every row
set rows [$block getRows]
if { [llength $rows] == 0 } {
  puts "check_rows: FAIL: $odb: the floorplan has no rows"
  exit 1
}
set wrong 0
foreach row $rows {
  set site [[$row getSite] getName]
  if { $site eq $wanted } {
    puts "check_rows: row [$row getName]: $site"
  } else {
    puts "check_rows: row [$row getName]: $site, not $wanted"
    incr wrong
  }
}

# Give the verdict
if { $wrong > 0 } {
  puts "check_rows: FAIL: $wrong of [llength $rows] rows are not on $wanted"
  exit 1
}
puts "check_rows: PASS: all [llength $rows] rows are on $wanted"
exit 0

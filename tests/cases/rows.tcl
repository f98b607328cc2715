# Floorplan case for the row check
read_lef $::env(PLATFORM)/lef/sg13g2_tech.lef
read_lef $::env(PLATFORM)/lef/sg13g2_stdcell.lef
read_lef $::env(ROOT)/lef/bd33_site.lef

# Make a block of 48 um by 33.6 um
set db [ord::get_db]
set chip [odb::dbChip_create $db [$db getTech]]
set block [odb::dbBlock_create $chip rows_case]
$block setDieArea [odb::new_Rect 0 0 48000 33600]

# Find a site in any library that was read
proc find_site { db name } {
  foreach lib [$db getLibs] {
    set site [$lib findSite $name]
    if { $site ne "NULL" } {
      return $site
    }
  }
  error "no site $name"
}

# Stack one row of 80 sites for each entry of SITES, bottom first
set y 6720
set index 0
foreach name $::env(SITES) {
  set site [find_site $db $name]
  set orient [expr { $index % 2 ? "MX" : "R0" }]
  odb::dbRow_create $block ROW_$index $site 4800 $y $orient HORIZONTAL 80 480
  incr y [$site getHeight]
  incr index
}
write_db $::env(OUT)

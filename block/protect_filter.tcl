# Keeps every SET filter clock buffer out of buffer removal and repair (doc/block.rst).

namespace eval cleat {
  proc protect_filters {masters power ground} {
    set block [ord::get_db_block]
    if {$block eq "NULL"} {
      error "protect_filter: no design is loaded; source this script after link_design or read_db"
    }

    set filters {}
    foreach inst [$block getInsts] {
      if {[lsearch -exact $masters [[$inst getMaster] getName]] >= 0} {
        lappend filters $inst
      }
    }
    if {[llength $filters] == 0} {
      puts "protect_filter: found no instance of [join $masters {, }], nothing to protect"
      return 0
    }

    # global_connect skips dont_touch instances, so the supply pins are joined first.
    # The flow's own rules are applied when it has any, and what they leave open is
    # joined to the named power and ground nets.
    if {[llength [$block getGlobalConnects]] > 0} {
      global_connect
    }
    set joined 0
    foreach inst $filters {
      foreach iterm [$inst getITerms] {
        if {[$iterm getNet] ne "NULL"} {
          continue
        }
        switch -- [[$iterm getMTerm] getSigType] {
          POWER { set name $power; set type POWER }
          GROUND { set name $ground; set type GROUND }
          default { continue }
        }
        set net [$block findNet $name]
        if {$net eq "NULL"} {
          set net [odb::dbNet_create $block $name]
          $net setSpecial
          $net setSigType $type
        }
        $iterm connect $net
        $iterm setSpecial
        incr joined
      }
    }
    if {$joined > 0} {
      puts "protect_filter: joined $joined supply pins to $power and $ground"
    }

    foreach inst $filters {
      $inst setDoNotTouch 1
    }
    set count [llength $filters]
    puts "protect_filter: set dont_touch on $count [expr {$count == 1 ? "instance" : "instances"}]\
      of [join $masters {, }]"
    return $count
  }
}

# defaults; set these before sourcing for other masters or other supply nets
if {![info exists ::cleat_filter_masters]} {
  set ::cleat_filter_masters {cleat_clkfilt_2}
}
if {![info exists ::cleat_filter_power]} {
  set ::cleat_filter_power VDD
}
if {![info exists ::cleat_filter_ground]} {
  set ::cleat_filter_ground VSS
}

cleat::protect_filters $::cleat_filter_masters $::cleat_filter_power $::cleat_filter_ground

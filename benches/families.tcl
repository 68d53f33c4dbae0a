namespace eval injection {
    # Inputs are piecewise-linear lists of time and share of the supply.
    # Each state names the output level it must hold until the hit. An
    # upset is an output still off that level when the cell settles (held)
    # or one that crosses half the supply at any time after the hit
    # (crossed). The critical charge is the least over the threshold
    # states; a kept state counts the junctions whose hit upsets it.
    #
    # In sg13g2_dfrbp_1 and sg13g2_sdfrbp_2, CLK stays high after the edge
    # that loads D, so the master holds the state through its clocked keeper
    # and the slave passes it to Q. This phase needs less charge than CLK
    # low, where the slave holds, so it is the softer reference, and in it
    # the master's output transmission gate conducts. In sg13g2_dlhr_1, GATE
    # high loads D and the latch holds it from 1 ns on. The hardened loop
    # takes its stored state from an initial condition on Q and QB. The alarm
    # latch holds with SET low and CLR_N high from an initial condition on
    # its loop, because its isolated wells settle for hundreds of ns after a
    # set or clear pulse: the first stage's kn is 0.82 V 3.75 ns after a
    # clear, 0.96 V after 300 ns, and 1.04 V at the operating point.
    #
    # Comments stay out of the table, where Tcl would read them as entries.
    variable families {
        sensor {
            ports {TEST CLR_N FLAG VDD VSS}
            output FLAG
            upset held
            load 5e-15
            hit 5e-9
            settle 5e-9
            states {
                clear {
                    level 0
                    inputs {
                        TEST {0 0}
                        CLR_N {0 1 0.2e-9 1 0.25e-9 0 1.2e-9 0 1.25e-9 1}
                    }
                }
                set {
                    level 1
                    inputs {
                        TEST {0 0 1.5e-9 0 1.55e-9 1 2.5e-9 1 2.55e-9 0}
                        CLR_N {0 1 0.2e-9 1 0.25e-9 0 1.2e-9 0 1.25e-9 1}
                    }
                }
            }
            threshold {clear}
            kept set
            unused "TEST high (the self-test) and CLR_N low (cleared and blind)"
        }

        sg13g2_inv_1 {
            ports {Y A VDD VSS}
            output Y
            upset crossed
            load 5e-15
            hit 5e-9
            settle 5e-9
            states {
                input_low {
                    level 1
                    inputs {
                        A {0 0}
                    }
                }
                input_high {
                    level 0
                    inputs {
                        A {0 1}
                    }
                }
            }
            threshold {input_low input_high}
            unused "none"
        }

        sg13g2_dfrbp_1 {
            ports {Q Q_N CLK D RESET_B VDD VSS}
            output Q
            upset held
            load 5e-15
            hit 5e-9
            settle 5e-9
            states {
                stored_0 {
                    level 0
                    inputs {
                        D {0 0}
                        CLK {0 0 1e-9 0 1.05e-9 1}
                        RESET_B {0 1}
                    }
                }
                stored_1 {
                    level 1
                    inputs {
                        D {0 1}
                        CLK {0 0 1e-9 0 1.05e-9 1}
                        RESET_B {0 1}
                    }
                }
            }
            threshold {stored_0 stored_1}
            unused "RESET_B low (reset) and CLK held low (the slave holds the state)"
        }

        sg13g2_buf_1 {
            ports {X A VDD VSS}
            output X
            upset crossed
            load 5e-15
            hit 5e-9
            settle 5e-9
            states {
                input_low {
                    level 0
                    inputs {
                        A {0 0}
                    }
                }
                input_high {
                    level 1
                    inputs {
                        A {0 1}
                    }
                }
            }
            threshold {input_low input_high}
            unused "none"
        }

        sg13g2_dlhr_1 {
            ports {Q Q_N D GATE RESET_B VDD VSS}
            output Q
            upset held
            load 5e-15
            hit 5e-9
            settle 5e-9
            states {
                stored_0 {
                    level 0
                    inputs {
                        D {0 0}
                        GATE {0 1 1e-9 1 1.05e-9 0}
                        RESET_B {0 1}
                    }
                }
                stored_1 {
                    level 1
                    inputs {
                        D {0 1}
                        GATE {0 1 1e-9 1 1.05e-9 0}
                        RESET_B {0 1}
                    }
                }
            }
            threshold {stored_0 stored_1}
            unused "RESET_B low (reset) and GATE high (transparent)"
        }

        sg13g2_sdfrbp_2 {
            ports {Q Q_N CLK D RESET_B SCD SCE VDD VSS}
            output Q
            upset held
            load 5e-15
            hit 5e-9
            settle 5e-9
            states {
                stored_0 {
                    level 0
                    inputs {
                        D {0 0}
                        SCD {0 0}
                        SCE {0 0}
                        CLK {0 0 1e-9 0 1.05e-9 1}
                        RESET_B {0 1}
                    }
                }
                stored_1 {
                    level 1
                    inputs {
                        D {0 1}
                        SCD {0 0}
                        SCE {0 0}
                        CLK {0 0 1e-9 0 1.05e-9 1}
                        RESET_B {0 1}
                    }
                }
            }
            threshold {stored_0 stored_1}
            unused "RESET_B low (reset), SCE high (scan) and CLK held low (the slave holds the state)"
        }

        flare_alarm {
            ports {SET CLR_N Q VDD VSS}
            output Q
            upset held
            load 5e-15
            hit 5e-9
            settle 5e-9
            states {
                stored_0 {
                    level 0
                    inputs {
                        SET {0 0}
                        CLR_N {0 1}
                    }
                    initial {store 0 store_n 1 Q 0}
                }
                stored_1 {
                    level 1
                    inputs {
                        SET {0 0}
                        CLR_N {0 1}
                    }
                    initial {store 1 store_n 0 Q 1}
                }
            }
            threshold {stored_0 stored_1}
            unused "SET high (set) and CLR_N low (clear)"
        }

        hardened_loop {
            ports {Q QB VDD VSS}
            output Q
            upset held
            load 5e-15
            hit 5e-9
            settle 5e-9
            states {
                stored_0 {
                    level 0
                    inputs {}
                    initial {Q 0 QB 1}
                }
                stored_1 {
                    level 1
                    inputs {}
                    initial {Q 1 QB 0}
                }
            }
            threshold {stored_0 stored_1}
            unused "none"
        }
    }
}

# sg13g2_inv_2 and the hardened inverter take the states of sg13g2_inv_1
apply {{} {
    variable families
    set inverter [dict get $families sg13g2_inv_1]
    dict set families sg13g2_inv_2 $inverter
    dict set families hardened_inverter [dict replace $inverter ports {A Y VDD VSS}]
} injection}

# the majority gates, in every input state named by the levels of A B C
apply {{} {
    variable families
    foreach {name inverting} {hardened_majority 1 kit_majority 0} {
        set states {}
        for {set code 0} {$code < 8} {incr code} {
            set bits [list [expr {($code >> 2) & 1}] [expr {($code >> 1) & 1}] [expr {$code & 1}]]
            lassign $bits a b c
            set level [expr {($a + $b + $c >= 2) != $inverting}]
            dict set states inputs_[join $bits ""] [dict create level $level \
                inputs [dict create A [list 0 $a] B [list 0 $b] C [list 0 $c]]]
        }
        dict set families $name [dict create ports {A B C Y VDD VSS} output Y upset crossed \
            load 5e-15 hit 5e-9 settle 5e-9 states $states threshold [dict keys $states] unused "none"]
    }
} injection}

namespace eval ::apart::gauss {
    namespace export coefficients
}

# Coefficients a to e of g(x) = b/(1 + a x) + c/(1 + x) + d x + e that match
# exp(-x^2 / (2 sigma^2)) to fourth order, from eq. 6 to 10 of "Low-voltage
# improved accuracy Gaussian function generator with fourth-order
# approximation" (Popa). Eq. 8 to 10 differ by a^2 b (a - 1) = 1/(2 sigma^2)
# and a^3 b (a - 1) = 1/(8 sigma^4), whose ratio is a.
proc ::apart::gauss::coefficients {sigma} {
    if {![string is double -strict $sigma]} {
        return -code error "sigma $sigma is not a number"
    }
    if {$sigma <= 0} {
        return -code error "sigma $sigma is not positive"
    }
    set s2 [expr {double($sigma) * $sigma}]
    set second [expr {1.0 / (2.0 * $s2)}]
    set third [expr {1.0 / (8.0 * $s2 * $s2)}]

    # a from the ratio of the two differences
    set a [expr {$third / $second}]

    # With 4 sigma^2 = 1, a is 1 and the differences vanish, so eq. 8 to 10
    # cannot all hold.
    if {abs($a - 1.0) < 1e-9} {
        return -code error "sigma $sigma gives 4 sigma^2 = 1, where eq. 8 to 10 have no solution"
    }

    # b, then c from eq. 9, d from eq. 7 and e from eq. 6
    set b [expr {$second / ($a * $a * ($a - 1.0))}]
    set c [expr {-$a * $a * $a * $b}]
    set d [expr {$c + $a * $b}]
    set e [expr {1.0 - $b - $c}]
    dict create a $a b $b c $c d $d e $e
}

# g(x) for a dictionary of coefficients
proc ::apart::gauss::value {coefficients x} {
    dict with coefficients {
        expr {$b / (1.0 + $a * $x) + $c / (1.0 + $x) + $d * $x + $e}
    }
}

package provide apart::gauss 0.1

# pixels p1 to p9 in row order, white 300 nA, black 100 nA

# Section 5 of "A Micropower Current-Mode Euclidean Distance Calculator for
# Pattern Recognition" draws its templates only in Fig. 7, which the paper's
# text does not carry, so these nine are chosen here. They are a vertical and
# a horizontal bar, both diagonals, the four corner angles and an H, in black
# on white, and any two of them differ in at least four pixels.
set templates {
    t1 {
        300e-9 100e-9 300e-9
        300e-9 100e-9 300e-9
        300e-9 100e-9 300e-9
    }
    t2 {
        300e-9 300e-9 300e-9
        100e-9 100e-9 100e-9
        300e-9 300e-9 300e-9
    }
    t3 {
        100e-9 300e-9 300e-9
        300e-9 100e-9 300e-9
        300e-9 300e-9 100e-9
    }
    t4 {
        300e-9 300e-9 100e-9
        300e-9 100e-9 300e-9
        100e-9 300e-9 300e-9
    }
    t5 {
        100e-9 300e-9 300e-9
        100e-9 300e-9 300e-9
        100e-9 100e-9 100e-9
    }
    t6 {
        300e-9 300e-9 100e-9
        300e-9 300e-9 100e-9
        100e-9 100e-9 100e-9
    }
    t7 {
        100e-9 300e-9 100e-9
        100e-9 100e-9 100e-9
        100e-9 300e-9 100e-9
    }
    t8 {
        100e-9 100e-9 100e-9
        100e-9 300e-9 300e-9
        100e-9 300e-9 300e-9
    }
    t9 {
        100e-9 100e-9 100e-9
        300e-9 300e-9 100e-9
        300e-9 300e-9 100e-9
    }
}

# A name that ends in pixels, such as pixel_t3_p5 or noisy_t2_p1_p8, marks the
# named pattern with those pixels flipped.

# No template is all white or all black, so a pair against either holds that
# pattern's nine currents under the key reference in place of template.
set pairs {
    {
        name exact_t1
        pattern {
            300e-9 100e-9 300e-9
            300e-9 100e-9 300e-9
            300e-9 100e-9 300e-9
        }
        template t1
    }
    {
        name exact_t2
        pattern {
            300e-9 300e-9 300e-9
            100e-9 100e-9 100e-9
            300e-9 300e-9 300e-9
        }
        template t2
    }
    {
        name exact_t3
        pattern {
            100e-9 300e-9 300e-9
            300e-9 100e-9 300e-9
            300e-9 300e-9 100e-9
        }
        template t3
    }
    {
        name exact_t4
        pattern {
            300e-9 300e-9 100e-9
            300e-9 100e-9 300e-9
            100e-9 300e-9 300e-9
        }
        template t4
    }
    {
        name exact_t5
        pattern {
            100e-9 300e-9 300e-9
            100e-9 300e-9 300e-9
            100e-9 100e-9 100e-9
        }
        template t5
    }
    {
        name exact_t6
        pattern {
            300e-9 300e-9 100e-9
            300e-9 300e-9 100e-9
            100e-9 100e-9 100e-9
        }
        template t6
    }
    {
        name exact_t7
        pattern {
            100e-9 300e-9 100e-9
            100e-9 100e-9 100e-9
            100e-9 300e-9 100e-9
        }
        template t7
    }
    {
        name exact_t8
        pattern {
            100e-9 100e-9 100e-9
            100e-9 300e-9 300e-9
            100e-9 300e-9 300e-9
        }
        template t8
    }
    {
        name exact_t9
        pattern {
            100e-9 100e-9 100e-9
            300e-9 300e-9 100e-9
            300e-9 300e-9 100e-9
        }
        template t9
    }
    {
        name exact_white
        pattern {
            300e-9 300e-9 300e-9
            300e-9 300e-9 300e-9
            300e-9 300e-9 300e-9
        }
        reference {
            300e-9 300e-9 300e-9
            300e-9 300e-9 300e-9
            300e-9 300e-9 300e-9
        }
    }
    {
        name exact_black
        pattern {
            100e-9 100e-9 100e-9
            100e-9 100e-9 100e-9
            100e-9 100e-9 100e-9
        }
        reference {
            100e-9 100e-9 100e-9
            100e-9 100e-9 100e-9
            100e-9 100e-9 100e-9
        }
    }
    {
        name full_scale
        pattern {
            300e-9 300e-9 300e-9
            300e-9 300e-9 300e-9
            300e-9 300e-9 300e-9
        }
        reference {
            100e-9 100e-9 100e-9
            100e-9 100e-9 100e-9
            100e-9 100e-9 100e-9
        }
    }
    {
        name pixel_white_p5
        pattern {
            300e-9 300e-9 300e-9
            300e-9 100e-9 300e-9
            300e-9 300e-9 300e-9
        }
        reference {
            300e-9 300e-9 300e-9
            300e-9 300e-9 300e-9
            300e-9 300e-9 300e-9
        }
    }
    {
        name pixel_black_p1
        pattern {
            300e-9 100e-9 100e-9
            100e-9 100e-9 100e-9
            100e-9 100e-9 100e-9
        }
        reference {
            100e-9 100e-9 100e-9
            100e-9 100e-9 100e-9
            100e-9 100e-9 100e-9
        }
    }
    {
        name pixel_t1_p4
        pattern {
            300e-9 100e-9 300e-9
            100e-9 100e-9 300e-9
            300e-9 100e-9 300e-9
        }
        template t1
    }
    {
        name pixel_t3_p5
        pattern {
            100e-9 300e-9 300e-9
            300e-9 300e-9 300e-9
            300e-9 300e-9 100e-9
        }
        template t3
    }
    {
        name pixel_t7_p9
        pattern {
            100e-9 300e-9 100e-9
            100e-9 100e-9 100e-9
            100e-9 300e-9 300e-9
        }
        template t7
    }
    {
        name pixel_t8_p9
        pattern {
            100e-9 100e-9 100e-9
            100e-9 300e-9 300e-9
            100e-9 300e-9 100e-9
        }
        template t8
    }
}

set recognition {
    {
        name noisy_t1_p7
        pattern {
            300e-9 100e-9 300e-9
            300e-9 100e-9 300e-9
            100e-9 100e-9 300e-9
        }
        nearest t1
    }
    {
        name noisy_t2_p1_p8
        pattern {
            100e-9 300e-9 300e-9
            100e-9 100e-9 100e-9
            300e-9 100e-9 300e-9
        }
        nearest t2
    }
    {
        name noisy_t3_p2
        pattern {
            100e-9 100e-9 300e-9
            300e-9 100e-9 300e-9
            300e-9 300e-9 100e-9
        }
        nearest t3
    }
    {
        name noisy_t4_p4_p8
        pattern {
            300e-9 300e-9 100e-9
            100e-9 100e-9 300e-9
            100e-9 100e-9 300e-9
        }
        nearest t4
    }
    {
        name noisy_t5_p9
        pattern {
            100e-9 300e-9 300e-9
            100e-9 300e-9 300e-9
            100e-9 100e-9 300e-9
        }
        nearest t5
    }
    {
        name noisy_t6_p3_p5
        pattern {
            300e-9 300e-9 300e-9
            300e-9 100e-9 100e-9
            100e-9 100e-9 100e-9
        }
        nearest t6
    }
    {
        name noisy_t7_p5
        pattern {
            100e-9 300e-9 100e-9
            100e-9 300e-9 100e-9
            100e-9 300e-9 100e-9
        }
        nearest t7
    }
    {
        name noisy_t8_p2_p7
        pattern {
            100e-9 300e-9 100e-9
            100e-9 300e-9 300e-9
            300e-9 300e-9 300e-9
        }
        nearest t8
    }
    {
        name noisy_t9_p6
        pattern {
            100e-9 100e-9 100e-9
            300e-9 300e-9 300e-9
            300e-9 300e-9 100e-9
        }
        nearest t9
    }
}

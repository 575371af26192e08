# PDK rules used by the generators, in microns

namespace eval coign {
    variable rules [dict create \
        grid                0.005 \
        kit                 sky130A \
        licon.size          0.17 \
        licon.diff.enc      0.06 \
        licon.tap.enc       0.12 \
        li.width            0.17 \
        li.space            0.17 \
        mcon.size           0.17 \
        met1.width          0.14 \
        met1.space          0.14 \
        met1.space.wide     0.28 \
        via1.size           0.15 \
        met2.width          0.14 \
        met2.space          0.14 \
        via2.size           0.20 \
        met3.width          0.30 \
        met3.space          0.30 \
        diff.tap.space      0.27 \
        nwell.width         0.84 \
        nwell.space         1.27 \
        nwell.tap.enc       0.18 \
        nwell.ptap.space    0.13 \
        tap.width           0.41 \
        polyres.diff.space  0.48 \
        polyres.space       0.21 \
        xpc.length          2.16 \
        xpc.extract         0.16 \
        res.length.min      0.51 \
        mos.finger.max      20.0 \
    ]

    # Emitter sides that Magic extracts as the kit's two fixed pnp_05v5 models
    variable pnp_sizes [dict create \
        3.40 sky130_fd_pr__pnp_05v5_W3p40L3p40 \
        0.68 sky130_fd_pr__pnp_05v5_W0p68L0p68 \
    ]

    # Widths of res_xhigh_po that the kit models, each a fixed model of its own
    variable res_widths [dict create \
        0.35 sky130_fd_pr__res_xhigh_po_0p35 \
        0.69 sky130_fd_pr__res_xhigh_po_0p69 \
        1.41 sky130_fd_pr__res_xhigh_po_1p41 \
        2.85 sky130_fd_pr__res_xhigh_po_2p85 \
        5.73 sky130_fd_pr__res_xhigh_po_5p73 \
    ]

    proc rule {name} {
        variable rules
        if {![dict exists $rules $name]} {
            error "coign: no rule named $name"
        }
        return [dict get $rules $name]
    }
}

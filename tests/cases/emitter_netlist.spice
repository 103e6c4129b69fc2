* lna_core, cut down to its npn units and a few wires for the emitter bench's tests
.subckt lna_core B E C VDD VSS IBIAS HIB PB
X643 net_117 B VSS rppd l=7.47u w=2u b=0
X1773 C cascode_base cascode VSS npn13g2 nx=1
X1774 C cascode_base cascode VSS npn13g2 nx=1
X1775 C cascode_base cascode VSS npn13g2 nx=1
X1776 C cascode_base cascode VSS npn13g2 nx=1
X1777 C cascode_base cascode VSS npn13g2 nx=1
X1778 C cascode_base cascode VSS npn13g2 nx=1
X1779 C cascode_base cascode VSS npn13g2 nx=1
X1780 C cascode_base cascode VSS npn13g2 nx=1
X1781 C cascode_base cascode VSS npn13g2 nx=1
X1782 C cascode_base cascode VSS npn13g2 nx=1
X1787 cascode B E VSS npn13g2 nx=1
X1788 cascode B E VSS npn13g2 nx=1
X1789 cascode B E VSS npn13g2 nx=1
X1790 cascode B E VSS npn13g2 nx=1
X1791 cascode B E VSS npn13g2 nx=1
X1792 cascode B E VSS npn13g2 nx=1
X1793 cascode B E VSS npn13g2 nx=1
X1794 cascode B E VSS npn13g2 nx=1
X1795 cascode B E VSS npn13g2 nx=1
X1796 cascode B E VSS npn13g2 nx=1
X1797 x ref_base VSS VSS npn13g2 nx=1
X1798 x ref_base VSS VSS npn13g2 nx=1
X1799 x ref_base VSS VSS npn13g2 nx=1
X1800 x ref_base VSS VSS npn13g2 nx=1
Cw0 B E 1.16228e-14
Cw4 B VSS 2.22491e-14
.ends lna_core
.subckt other A E VSS
X1 A A E VSS npn13g2 nx=1
.ends other

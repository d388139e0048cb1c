# Sub-converter ready nodes late behind a delayed valid

The first decode ANDed the latched code with a valid signal that was delayed by five inverters behind the detection of both decisions, so that the latches would settle first. The ready node rose 0.37 ns after the comparator had decided, a quarter of the window at tt.

Cause: the delay had to cover the latch and the decode gates, and it sat in series with them.

Fix: each ready term is built from the qualified decisions of both comparators (`Xplus`, `Xminus`, `Xzero`), which hold through p2 because the comparators reset only when p1e rises after p2 has fallen. A term is only true once both comparators have decided, so it needs no delayed valid and cannot glitch. The latches now only hold dhi and dlo, and the ready node rises about 0.12 ns after the decision.

# fast_lock: hold rose again after the precharge ended

The first controller set released one REFBUF edge after ended, as on the time-out path. On the normal
path pre falls at the edge that sets ended, the precharge block clears its latch, and pre_done falls a
few ns later. hold is fastlock and not released and not pre_done, so it rose again and held the PFD
reset for most of a reference cycle just after the pump had started. The logic bench caught it in all
eleven pre_done cases ("hold = 1 after it fell").

released is now also set by the synchronised pre_done, at the same edge as ended, so hold stays low
once pre_done has dropped it. The time-out and TM_EN paths still release the PFD one reference cycle
after pre falls, so the charge switch is off before a pump switch can turn on.

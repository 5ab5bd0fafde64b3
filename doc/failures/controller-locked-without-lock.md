# LOCKED without lock waited for ever

Loss of lock could fire only after lock had risen, so a loop that never locked sat in LOCKED with lock and lol
both low, and auto_relock never retried. With the pump stuck off, or with vctrl held at 0.35 V, the controller of
ea40e0d showed no lol within 60 us of ACQUIRE (logic bench, RTL). The cases checked only that lock never rose.

ACQUIRE and LOCKED now share a time-out of 2500 clk cycles (40 us) from the start of ACQUIRE, restarted by every
loss of lock and every time-out. It sets lol and, with auto_relock, restarts at COARSE. A normal lock comes 14.1 us
after ACQUIRE begins, both in the logic bench and in the model bench's lock deck at tt, where lock_us stayed 112.8
with the new controller. The cases with the pump stuck and vctrl at its rail now check lol at 40.0 us, the retry,
and the lock once the fault is removed (commit 2abf7db).

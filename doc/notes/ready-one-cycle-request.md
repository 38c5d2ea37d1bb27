# ready after a request taken back within one cycle

The first controller let `ready` rise at the first clock edge after a `gain_low` change when the request was taken back one cycle later. With `mode` at 0 and `ready` high, `gain_low` went 0, 1, 0 on three edges. The registered request `gain_low_q` still held the 1, so `mode` was about to go to 1, yet `mode` equalled the pin again and `ready` went high. An AGC reading the level at that edge would have read a gain that was about to change by 12 dB. The controller bench counted six such failures among its back-to-back, one-cycle and random requests.

`ready` now also needs `gain_low_q` to equal the pin, which says that no request has come in since the last edge. With that term the bench reports no failures, and `pd` and `mode` behave as before.

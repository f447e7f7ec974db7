* Slots of the states, shared by the gm and ac bench bodies

* The bodies decode state 3 (n - 1) + j into the n-th code of the Gray sequence,
* n XOR floor(n / 2) for n = 1 to 31, at point j for odd n and at point 2 - j for even n
* (0 low, 1 nominal, 2 high). slot holds the table index of each state, 31 p + k - 1 for code k
* at point p, and state_of the state of each index. Both stay in the constants plot, which is
* current before the first analysis, and this block runs before the body's own.
.control
let slot = vector(93)
let state_of = vector(93)
let seen = vector(93) * 0
let state = 0
while state lt 93
  let order = floor(state / 3) + 1
  let seat = state - 3 * (order - 1)
  let odd = order - 2 * floor(order / 2)
  let rest = order
  let weight = 1
  let code = 0
  while rest gt 0
    let low_bit = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let code = code + weight * abs(low_bit - (rest - 2 * floor(rest / 2)))
    let weight = 2 * weight
  end
  let index = 31 * (odd * seat + (1 - odd) * (2 - seat)) + code - 1
  let slot[state] = index
  let state_of[index] = state
  let seen[index] = seen[index] + 1
  let state = state + 1
end

* every slot must take exactly one state, or a table would keep a value that no state set
if vecmin(seen) ne 1 or vecmax(seen) ne 1
  echo "Error: the state slots are not a one-to-one map"
  quit 1
end
.endc

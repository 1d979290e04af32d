* SEARCH STEP
* Slicer $slicer has decided at grid point trial, high when outcome is above zero, on a
* grid of points 0 to top. A search first decides at the lower end of the expected grid
* step, then 1, 2, 4 ... points away from its last decision until the decision turns,
* and bisects the last move. It ends on two neighbouring points that decided low and
* high. A threshold off the grid sets beyond.
if outcome[$slicer] > 0
  let above[$slicer] = trial[$slicer]
else
  let below[$slicer] = trial[$slicer]
end
if below[$slicer] < 0
  if above[$slicer] = 0
    let beyond[$slicer] = 1
  end
  let trial[$slicer] = max(above[$slicer] - stride[$slicer], 0)
end
if above[$slicer] > top
  if below[$slicer] = top
    let beyond[$slicer] = 1
  end
  let trial[$slicer] = min(below[$slicer] + stride[$slicer], top)
end
if below[$slicer] >= 0 and above[$slicer] <= top
  let trial[$slicer] = floor((below[$slicer] + above[$slicer]) / 2)
end
let stride[$slicer] = 2 * stride[$slicer]

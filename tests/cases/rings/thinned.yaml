# Walls of the built bw_tap's rings thinned without a cut: each must still pass alone and in its
# row pair, as tests/cases/rings/cuts.yaml describes. The rings are 0.3 um wide, the ptap ring's
# Activ spans (-0.15, -0.15) to (1.11, 3.12) around a hole from (0.15, 0.15) to (0.81, 2.82), and
# the ntap ring's spans (-0.15, 3.6) to (1.11, 7.71) around a hole from (0.15, 3.9) to (0.81, 7.41).

- name: bottom_wall_from_outside
  cell: bw_tap
  layer: Activ
  box: [0.195, -0.15, 0.71, 0.05]
  alone: []
  row: []

- name: bottom_wall_from_the_hole
  cell: bw_tap
  layer: Activ
  box: [0.195, -0.05, 0.71, 0.15]
  alone: []
  row: []

- name: right_wall_from_outside
  cell: bw_tap
  layer: Activ
  box: [0.91, 1.57, 1.11, 1.865]
  alone: []
  row: []

- name: right_wall_from_the_hole
  cell: bw_tap
  layer: Activ
  box: [0.81, 1.57, 1.01, 1.865]
  alone: []
  row: []

- name: ptap_top_wall_from_outside
  cell: bw_tap
  layer: Activ
  box: [0.195, 2.92, 0.71, 3.12]
  alone: []
  row: []

# The ntap ring's upper wall lies on the flipped cell's in the row, so thinning it from outside
# leaves a slit between the two walls. From the left end, the slit opens at the row's left end.
- name: ntap_top_wall_from_outside_at_the_corner
  cell: bw_tap
  layer: Activ
  box: [-0.15, 7.51, 0.71, 7.71]
  alone: []
  row: []

- name: ntap_top_wall_from_outside_along_its_length
  cell: bw_tap
  layer: Activ
  box: [-0.15, 7.51, 1.11, 7.71]
  alone: []
  row: []

- name: ntap_top_wall_from_the_hole
  cell: bw_tap
  layer: Activ
  box: [0.195, 7.41, 0.71, 7.61]
  alone: []
  row: []

- name: bottom_wall_to_one_grid_step_from_outside
  cell: bw_tap
  layer: Activ
  box: [0.195, -0.15, 0.71, 0.145]
  alone: []
  row: []

- name: bottom_wall_to_one_grid_step_from_the_hole
  cell: bw_tap
  layer: Activ
  box: [0.195, -0.145, 0.71, 0.15]
  alone: []
  row: []

- name: left_wall_to_one_grid_step_from_outside
  cell: bw_tap
  layer: Activ
  box: [-0.15, 0.5, 0.145, 2.5]
  alone: []
  row: []

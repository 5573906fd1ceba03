{#- Bisection of one constraint table in the control loop, column by column.
    A column is one clock slew and its points are the data slews, in order.
    The caller's block runs one trial at time t for the current column and point and sets ok to 1 or 0.
    Called with 'reference' it runs the column's reference trial instead and sets reference. With each_point
    the reference is run again at every point, for a cell whose reference delay follows the data slew.
    A larger t is the safer side, so the passing end lies above the failing end.
    A bracket that does not straddle doubles on the side that missed, and the
    end already tried becomes the other end, since its outcome is known and need not be run again.
    Entries are kept column by column in flat vectors, at column * count + point. #}
{#- Prediction of one entry from the entries of the same table already found, in values.
    Along the first column it is the line through the two points before, and at a later column the same
    point of the column before plus the step that the point before made between the two columns.
    It sets centre, and known where a neighbour was found. With scales, the names of the vectors of the
    points' and the columns' slews, each line is drawn against the slew rather than the position, as an
    aged change grows roughly in proportion to slew. #}
{% macro predict(values, status, count, neighbour, seeded, scales=none) %}
    if column eq 0
      * along the first column from the entries before
      if point ge 1
        if {{ status }}[here - 1] eq 0
          let centre = {{ values }}[here - 1]
          let reach = {{ '%.6e' % neighbour }}
          let known = 1
        end
      end
      if point ge 2
        if {{ status }}[here - 1] eq 0 and {{ status }}[here - 2] eq 0
{% if scales %}
          let centre = {{ values }}[here - 1] + ({{ values }}[here - 1] - {{ values }}[here - 2]) * ({{ scales[0] }}[point] - {{ scales[0] }}[point - 1]) / ({{ scales[0] }}[point - 1] - {{ scales[0] }}[point - 2])
{% else %}
          let centre = 2 * {{ values }}[here - 1] - {{ values }}[here - 2]
{% endif %}
          let reach = {{ '%.6e' % seeded }}
        end
      end
    else
      * from the same point of the column before
      if {{ status }}[here - {{ count }}] eq 0
        let centre = {{ values }}[here - {{ count }}]
        let known = 1
      end
      if point eq 0 and column ge 2
        if {{ status }}[here - {{ count }}] eq 0 and {{ status }}[here - {{ 2 * count }}] eq 0
{% if scales %}
          let centre = {{ values }}[here - {{ count }}] + ({{ values }}[here - {{ count }}] - {{ values }}[here - {{ 2 * count }}]) * ({{ scales[1] }}[column] - {{ scales[1] }}[column - 1]) / ({{ scales[1] }}[column - 1] - {{ scales[1] }}[column - 2])
{% else %}
          let centre = 2 * {{ values }}[here - {{ count }}] - {{ values }}[here - {{ 2 * count }}]
{% endif %}
        end
      end

      * The column before gives the step from the point before.
      if point ge 1
        if {{ status }}[here - {{ count }}] eq 0 and {{ status }}[here - 1] eq 0
          if {{ status }}[here - {{ count + 1 }}] eq 0
            let centre = {{ values }}[here - {{ count }}] + {{ values }}[here - 1] - {{ values }}[here - {{ count + 1 }}]
          end
        end
      end
    end
{% endmacro %}

{#- With starts, an aged search begins at its fresh entry plus a predicted change. Where the table has no
    change of its own yet, carried names a change found in an earlier table of the same deck, in the control
    variables CARRIED_change and CARRIED_known, which the table reads and then updates. #}
{% macro table(name, columns, count, first, neighbour, seeded, widest, most_halvings, most_widenings, starts=none,
               each_point=false, carried=none, scales=none) %}
* {{ name }} table
* A vector of length one is a scalar that ngspice will not index, so each vector has a spare place.
* vector(n) holds 0 to n - 1, so every place is written before it is read.
let {{ name }}_entry = vector({{ columns * count + 1 }})
let {{ name }}_status = vector({{ columns * count + 1 }})
let {{ name }}_trials = vector({{ columns * count + 1 }})
let {{ name }}_reference = vector({{ (columns * count if each_point else columns) + 1 }})
{% if starts %}
let {{ name }}_start = vector({{ columns * count + 1 }})
let {{ name }}_change = vector({{ columns * count + 1 }})
{% for column_starts in starts %}
{% set column = loop.index0 %}
{% for value in column_starts %}
let {{ name }}_start[{{ column * count + loop.index0 }}] = {{ '%.6e' % value }}
{% endfor %}
{% endfor %}
{% endif %}

let column = 0
while column lt {{ columns }}

{% if not each_point %}
  * run the reference trial
  let point = 0
{{ caller('reference') | indent(2, true) }}
  let {{ name }}_reference[column] = reference

  * A column whose reference stored nothing has no delay to compare, so its points are not searched.
  let point = 0
  if reference le 0
    while point lt {{ count }}
      let {{ name }}_status[column * {{ count }} + point] = 3
      let {{ name }}_trials[column * {{ count }} + point] = 0
      let point = point + 1
    end
  end

{% else %}
  let point = 0
{% endif %}
  while point lt {{ count }}
    let here = column * {{ count }} + point
{% if each_point %}

    * run the point's reference trial
{{ caller('reference') | indent(4, true) }}
    let {{ name }}_reference[here] = reference
{% endif %}

    * predict the boundary
    let known = 0
    let centre = 0
    let reach = {{ '%.6e' % seeded }}
{% if starts %}
{% if carried %}
    if {{ carried }}_known eq 1
      let centre = {{ carried }}_change
    end
{% endif %}
{{ predict(name ~ "_change", name ~ "_status", count, seeded, seeded, scales) }}
    * An aged entry is its fresh start plus a change predicted from the changes already found.
    let centre = {{ name }}_start[here] + centre
    let known = 1
{% else %}
{{ predict(name ~ "_entry", name ~ "_status", count, neighbour, seeded) }}
{% endif %}

    * start the bracket
    let t_pass = {{ '%.6e' % first[1] }}
    let t_fail = {{ '%.6e' % first[0] }}
    if known eq 1
      let t_pass = centre + reach
      let t_fail = centre - reach
    end
    let span = t_pass - t_fail
    let phase = 1
    let failing_known = 0
    let widenings = 0
    let halvings = 0
    let trials = 0
    let researched = 0
    let status = -1
{% if each_point %}

    * A point whose reference stored nothing has no delay to compare, so it is not searched.
    if reference le 0
      let status = 3
    end
{% endif %}

    while status lt 0

      * pick the trial time
      let t = (t_pass + t_fail) / 2
      if phase eq 1
        let t = t_pass
      end
      if phase eq 2
        let t = t_fail
      end

      * run the trial
{{ caller('trial') | indent(6, true) }}
      let trials = trials + 1

      * check the passing end
      if phase eq 1
        if ok eq 1
          let phase = 2
          if failing_known eq 1
            let phase = 3
          end
        else
          if widenings eq {{ most_widenings }}
            let status = 1
          else
            let t_fail = t_pass
            let t_pass = t_pass + span
            let span = 2 * span
            let failing_known = 1
            let widenings = widenings + 1
          end
        end
      else
        * check the failing end
        if phase eq 2
          if ok eq 0
            let phase = 3
          else
            if widenings eq {{ most_widenings }}
              let status = 1
            else
              let t_pass = t_fail
              let t_fail = t_fail - span
              let span = 2 * span
              let widenings = widenings + 1
            end
          end
        else
          * halve the bracket
          if ok eq 1
            let t_pass = t
          else
            let t_fail = t
          end
          let halvings = halvings + 1
        end
      end

      * A start from a neighbour or a fresh entry that four widenings cannot make straddle is searched
      * again from the wide bracket of a first entry, once, before the entry fails.
      if status eq 1 and known eq 1 and researched eq 0
        let researched = 1
        let status = -1
        let t_pass = {{ '%.6e' % first[1] }}
        let t_fail = {{ '%.6e' % first[0] }}
        let span = t_pass - t_fail
        let phase = 1
        let failing_known = 0
        let widenings = 0
      end

      * stop when narrow
      if phase eq 3 and status lt 0
        if t_pass - t_fail le {{ '%.6e' % widest }}
          let status = 0
        else
          if halvings eq {{ most_halvings }}
            let status = 2
          end
        end
      end
    end

    * keep the passing end
    let {{ name }}_entry[here] = t_pass
{% if starts %}
    let {{ name }}_change[here] = t_pass - {{ name }}_start[here]
{% if carried %}
    if status eq 0
      let {{ carried }}_change = t_pass - {{ name }}_start[here]
      let {{ carried }}_known = 1
    end
{% endif %}
{% endif %}
    let {{ name }}_status[here] = status
    let {{ name }}_trials[here] = trials
    let point = point + 1
  end
  let column = column + 1
end

* report the table
{% for column in range(columns) %}
{% if not each_point %}
let {{ name }}_reference_{{ column }} = {{ name }}_reference[{{ column }}]
print {{ name }}_reference_{{ column }}
{% endif %}
{% for index in range(count) %}
{% set entry = name ~ '_' ~ index ~ '_' ~ column %}
{% if each_point %}
let {{ name }}_reference_{{ index }}_{{ column }} = {{ name }}_reference[{{ column * count + index }}]
print {{ name }}_reference_{{ index }}_{{ column }}
{% endif %}
let {{ entry }}_status = {{ name }}_status[{{ column * count + index }}]
print {{ entry }}_status
let {{ entry }}_trials = {{ name }}_trials[{{ column * count + index }}]
print {{ entry }}_trials
if {{ entry }}_status eq 0
  let {{ entry }} = {{ name }}_entry[{{ column * count + index }}]
  print {{ entry }}
end
{% endfor %}
{% endfor %}
{% endmacro %}

#include "liberty/table.hpp"

#include <cstdio>
#include <stdexcept>

namespace fl::liberty {

namespace {

bool is_list_separator(char c)
{
  return c == ',' || c == ' ' || c == '\t' || c == '\r' || c == '\n';
}

// Numbers of one attribute, split on commas and blanks across all its quoted strings
std::vector<std::vector<double>> read_rows(const Attribute& attribute, const std::string& file, const std::string& owner)
{
  std::vector<std::vector<double>> rows;
  for (std::size_t r = 0; r < attribute.values.size(); ++r) {
    const std::string& text = attribute.values[r].text;
    std::vector<double> row;
    std::size_t position = 0;
    while (position < text.size()) {
      if (is_list_separator(text[position])) {
        ++position;
        continue;
      }
      std::size_t end = position;
      while (end < text.size() && !is_list_separator(text[end]))
        ++end;
      std::string_view item(text.data() + position, end - position);
      double value = 0;
      if (!parse_number(item, value))
        throw Error(file, attribute.line,
                    attribute.name + " of " + owner + " holds '" + std::string(item) + "', which is not a number");
      row.push_back(value);
      position = end;
    }
    if (row.empty())
      throw Error(file, attribute.line, attribute.name + " of " + owner + " has an empty entry " + std::to_string(r + 1));
    rows.push_back(std::move(row));
  }
  if (rows.empty())
    throw Error(file, attribute.line, attribute.name + " of " + owner + " is empty");
  return rows;
}

std::vector<double> read_index(const Attribute& attribute, const std::string& file, const std::string& owner)
{
  std::vector<double> points;
  for (const auto& row : read_rows(attribute, file, owner))
    points.insert(points.end(), row.begin(), row.end());
  for (std::size_t i = 1; i < points.size(); ++i)
    if (!(points[i] > points[i - 1]))
      throw Error(file, attribute.line, attribute.name + " of " + owner + " is not strictly increasing");
  return points;
}

const Group* find_template(const Group& library, const std::string& name)
{
  for (const char* type : {"lu_table_template", "power_lut_template"})
    if (const Group* found = library.group(type, name))
      return found;

  for (const auto& child : library.children) {
    const auto* group = std::get_if<Group>(&child);
    if (!group || group->names.empty() || group->names.front() != name)
      continue;
    const std::string& type = group->type;
    const std::string suffix = "_template";
    if (type.size() > suffix.size() && type.compare(type.size() - suffix.size(), suffix.size(), suffix) == 0)
      return group;
  }
  return nullptr;
}

std::string shape_problem(const Table& table)
{
  const std::size_t points_1 = table.index_1.size();
  const std::size_t points_2 = table.index_2.size();
  const auto& rows = table.values;

  if (rows.empty())
    return "values are empty";
  if (points_1 == 0 && points_2 > 0)
    return "index_2 is given without index_1";

  if (points_1 == 0) {
    if (rows.size() != 1 || rows.front().size() != 1)
      return "a scalar table needs exactly one value";
    return {};
  }

  if (points_2 == 0) {
    bool one_row = rows.size() == 1 && rows.front().size() == points_1;
    bool one_column = rows.size() == points_1;
    for (const auto& row : rows)
      one_column = one_column && row.size() == 1;
    if (!one_row && !one_column)
      return "values do not match the " + std::to_string(points_1) + " points of index_1";
    return {};
  }

  if (rows.size() != points_1)
    return "values hold " + std::to_string(rows.size()) + " rows, index_1 has " + std::to_string(points_1) + " points";
  for (std::size_t i = 0; i < rows.size(); ++i)
    if (rows[i].size() != points_2)
      return "values row " + std::to_string(i + 1) + " holds " + std::to_string(rows[i].size()) +
             " numbers, index_2 has " + std::to_string(points_2) + " points";
  return {};
}

void check_shape(const Table& table)
{
  std::string problem = shape_problem(table);
  if (!problem.empty())
    throw std::invalid_argument("table " + table.template_name + ": " + problem);
}

// Lower point of the interval used for x. Past either end the end interval is used,
// which makes the formulas below extrapolate.
std::size_t interval(const std::vector<double>& axis, double x)
{
  std::size_t size = axis.size();
  if (size <= 1 || x <= axis.front())
    return 0;
  if (x >= axis.back())
    return size - 2;

  std::size_t lower = 0;
  std::size_t upper = size - 1;
  while (upper - lower > 1) {
    std::size_t middle = (lower + upper) / 2;
    if (x >= axis[middle])
      lower = middle;
    else
      upper = middle;
  }
  return lower;
}

double fraction(const std::vector<double>& axis, std::size_t i, double x)
{
  if (axis.size() <= 1)
    return 0;
  return (x - axis[i]) / (axis[i + 1] - axis[i]);
}

std::string format_number(double value)
{
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.6g", value);
  return buffer;
}

std::string join(const std::vector<double>& numbers)
{
  std::string text;
  for (std::size_t i = 0; i < numbers.size(); ++i) {
    if (i > 0)
      text += ", ";
    text += format_number(numbers[i]);
  }
  return text;
}

}  // namespace

double Table::interpolate(double x1, double x2) const
{
  check_shape(*this);

  if (index_1.empty())
    return values[0][0];

  if (index_2.empty()) {
    auto at = [&](std::size_t i) { return values.size() == 1 ? values[0][i] : values[i][0]; };
    if (index_1.size() == 1)
      return at(0);
    std::size_t i = interval(index_1, x1);
    double dx1 = fraction(index_1, i, x1);
    return (1 - dx1) * at(i) + dx1 * at(i + 1);
  }

  std::size_t i = interval(index_1, x1);
  std::size_t j = interval(index_2, x2);
  bool span_1 = index_1.size() > 1;
  bool span_2 = index_2.size() > 1;
  double dx1 = fraction(index_1, i, x1);
  double dx2 = fraction(index_2, j, x2);

  double y00 = values[i][j];
  double y10 = span_1 ? values[i + 1][j] : 0;
  double y01 = span_2 ? values[i][j + 1] : 0;
  double y11 = span_1 && span_2 ? values[i + 1][j + 1] : 0;
  return (1 - dx1) * (1 - dx2) * y00 + dx1 * (1 - dx2) * y10 + (1 - dx1) * dx2 * y01 + dx1 * dx2 * y11;
}

Table read_table(const Group& table_group, const Group* library)
{
  const std::string owner = table_group.label();
  if (table_group.names.size() != 1)
    throw Error(table_group.file, table_group.line, owner + " needs exactly one template name");
  if (const Attribute* third = table_group.attribute("index_3"))
    throw Error(table_group.file, third->line, owner + " has index_3, and 3-D tables are not supported");

  Table table;
  table.template_name = table_group.names.front();
  const bool scalar = table.template_name == "scalar";

  const Group* template_group = nullptr;
  auto lookup_template = [&]() -> const Group& {
    if (!template_group) {
      if (!library)
        throw Error(table_group.file, table_group.line,
                    owner + " lacks an index and no library was given to look up template " + table.template_name);
      template_group = find_template(*library, table.template_name);
      if (!template_group)
        throw Error(table_group.file, table_group.line, "template " + table.template_name + " of " + owner + " is not in the library");
    }
    return *template_group;
  };

  if (const Attribute* index = table_group.attribute("index_1"))
    table.index_1 = read_index(*index, table_group.file, owner);
  else if (!scalar) {
    const Group& found = lookup_template();
    const Attribute* index = found.attribute("index_1");
    if (!index)
      throw Error(found.file, found.line, found.label() + " has no index_1 for " + owner);
    table.index_1 = read_index(*index, found.file, found.label());
  }

  // A table with its own index_1 and no library is taken as 1-D.
  if (const Attribute* index = table_group.attribute("index_2"))
    table.index_2 = read_index(*index, table_group.file, owner);
  else if (!scalar && (library || template_group)) {
    const Group& found = lookup_template();
    if (const Attribute* index = found.attribute("index_2"))
      table.index_2 = read_index(*index, found.file, found.label());
    else if (found.attribute("variable_2"))
      throw Error(found.file, found.line, found.label() + " has variable_2 but neither it nor " + owner + " gives index_2");
  }

  if (scalar && (!table.index_1.empty() || !table.index_2.empty()))
    throw Error(table_group.file, table_group.line, owner + " is scalar but has an index");

  const Attribute* values = table_group.attribute("values");
  if (!values)
    throw Error(table_group.file, table_group.line, owner + " has no values");
  if (!values->complex)
    throw Error(table_group.file, values->line, "values of " + owner + " must be a list in parentheses");
  table.values = read_rows(*values, table_group.file, owner);

  std::string problem = shape_problem(table);
  if (!problem.empty())
    throw Error(table_group.file, values->line, owner + ": " + problem);
  return table;
}

void write_table(Group& parent, const std::string& group_type, const Table& table)
{
  if (table.template_name.empty())
    throw std::invalid_argument("table for " + group_type + " has no template name");
  check_shape(table);

  Group* target = nullptr;
  for (Group* existing : parent.groups(group_type)) {
    target = existing;
    break;
  }
  if (target) {
    target->names = {table.template_name};
    target->children.clear();
  } else {
    target = &parent.add_group(group_type, {table.template_name});
  }

  if (!table.index_1.empty())
    target->set_complex("index_1", {Value{join(table.index_1), true}});
  if (!table.index_2.empty())
    target->set_complex("index_2", {Value{join(table.index_2), true}});

  std::vector<Value> rows;
  rows.reserve(table.values.size());
  for (const auto& row : table.values)
    rows.push_back(Value{join(row), true});
  target->set_complex("values", std::move(rows));
}

}  // namespace fl::liberty

#include "liberty/tree.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>

namespace fl::liberty {

namespace {

std::string error_text(const std::string& file, int line, const std::string& message)
{
  if (line > 0)
    return file + ":" + std::to_string(line) + ": " + message;
  return file + ": " + message;
}

template <typename GroupPointer, typename Children>
std::vector<GroupPointer> find_groups(Children& children, std::string_view type)
{
  std::vector<GroupPointer> result;
  for (auto& child : children) {
    auto* group = std::get_if<Group>(&child);
    if (group && group->type == type)
      result.push_back(group);
  }
  return result;
}

template <typename GroupPointer, typename Children>
GroupPointer find_group(Children& children, std::string_view type, std::string_view name)
{
  for (auto& child : children) {
    auto* group = std::get_if<Group>(&child);
    if (group && group->type == type && !group->names.empty() && group->names.front() == name)
      return group;
  }
  return nullptr;
}

void replace_or_append(std::vector<std::variant<Attribute, Group>>& children, Attribute attribute)
{
  for (auto& child : children) {
    auto* existing = std::get_if<Attribute>(&child);
    if (existing && existing->name == attribute.name) {
      attribute.line = existing->line;
      *existing = std::move(attribute);
      return;
    }
  }
  children.emplace_back(std::move(attribute));
}

}  // namespace

Error::Error(std::string file_name, int line_number, const std::string& text)
    : std::runtime_error(error_text(file_name, line_number, text)),
      file(std::move(file_name)),
      line(line_number),
      message(text)
{
}

bool parse_number(std::string_view text, double& result)
{
  if (text.empty() || text.size() > 64)
    return false;

  char buffer[65];
  std::copy(text.begin(), text.end(), buffer);
  buffer[text.size()] = '\0';

  char* end = nullptr;
  double value = std::strtod(buffer, &end);
  if (end != buffer + text.size() || !std::isfinite(value))
    return false;
  result = value;
  return true;
}

const Attribute* Group::attribute(std::string_view name) const
{
  for (const auto& child : children) {
    const auto* attribute = std::get_if<Attribute>(&child);
    if (attribute && attribute->name == name)
      return attribute;
  }
  return nullptr;
}

std::optional<std::string> Group::simple(std::string_view name) const
{
  for (const auto& child : children) {
    const auto* attribute = std::get_if<Attribute>(&child);
    if (attribute && !attribute->complex && attribute->name == name && !attribute->values.empty())
      return attribute->values.front().text;
  }
  return std::nullopt;
}

double Group::number(std::string_view name) const
{
  const Attribute* found = nullptr;
  for (const auto& child : children) {
    const auto* attribute = std::get_if<Attribute>(&child);
    if (attribute && !attribute->complex && attribute->name == name) {
      found = attribute;
      break;
    }
  }
  if (!found)
    throw Error(file, line, label() + " has no attribute " + std::string(name));

  const std::string& text = found->values.empty() ? std::string() : found->values.front().text;
  double value = 0;
  if (!parse_number(text, value))
    throw Error(file, found->line, "attribute " + found->name + " of " + label() + " is not a number: '" + text + "'");
  return value;
}

std::vector<const Group*> Group::groups(std::string_view type) const
{
  return find_groups<const Group*>(children, type);
}

std::vector<Group*> Group::groups(std::string_view type)
{
  return find_groups<Group*>(children, type);
}

const Group* Group::group(std::string_view type, std::string_view name) const
{
  return find_group<const Group*>(children, type, name);
}

Group* Group::group(std::string_view type, std::string_view name)
{
  return find_group<Group*>(children, type, name);
}

void Group::set_simple(std::string name, std::string text, bool quoted)
{
  Attribute attribute;
  attribute.name = std::move(name);
  attribute.values.push_back(Value{std::move(text), quoted});
  attribute.complex = false;
  replace_or_append(children, std::move(attribute));
}

void Group::set_complex(std::string name, std::vector<Value> values)
{
  Attribute attribute;
  attribute.name = std::move(name);
  attribute.values = std::move(values);
  attribute.complex = true;
  replace_or_append(children, std::move(attribute));
}

Group& Group::add_group(std::string group_type, std::vector<std::string> group_names)
{
  Group group;
  group.type = std::move(group_type);
  group.names = std::move(group_names);
  group.file = file;
  children.emplace_back(std::move(group));
  return std::get<Group>(children.back());
}

void Group::remove_groups(std::string_view group_type)
{
  children.erase(std::remove_if(children.begin(), children.end(),
                                [&](const auto& child) {
                                  const auto* group = std::get_if<Group>(&child);
                                  return group && group->type == group_type;
                                }),
                 children.end());
}

std::string Group::label() const
{
  std::string text = type + " (";
  for (std::size_t i = 0; i < names.size(); ++i) {
    if (i > 0)
      text += ", ";
    text += names[i];
  }
  return text + ")";
}

bool operator==(const Attribute& left, const Attribute& right)
{
  if (left.name != right.name || left.complex != right.complex || left.values.size() != right.values.size())
    return false;
  for (std::size_t i = 0; i < left.values.size(); ++i)
    if (left.values[i].text != right.values[i].text)
      return false;
  return true;
}

bool operator!=(const Attribute& left, const Attribute& right)
{
  return !(left == right);
}

bool operator==(const Group& left, const Group& right)
{
  if (left.type != right.type || left.names != right.names || left.children.size() != right.children.size())
    return false;
  for (std::size_t i = 0; i < left.children.size(); ++i) {
    const auto& a = left.children[i];
    const auto& b = right.children[i];
    if (a.index() != b.index())
      return false;
    if (a.index() == 0) {
      if (std::get<Attribute>(a) != std::get<Attribute>(b))
        return false;
    } else if (std::get<Group>(a) != std::get<Group>(b)) {
      return false;
    }
  }
  return true;
}

bool operator!=(const Group& left, const Group& right)
{
  return !(left == right);
}

}  // namespace fl::liberty
